#include "lw_train.h"

namespace lewvane {

namespace {

constexpr unsigned kFineMax = 511;
constexpr unsigned kCodeMax = 31;
constexpr unsigned kWindowSettle = 4;    // refclk cycles for the last window's or trim's done
                                         // to fall

bool fits(unsigned value, unsigned bits) { return value < (1u << bits); }

// registers that the loop reads on ck0 without a synchroniser, or that steer the ring and the
// CTLE directly: written only while the loop is held
bool held_only(unsigned addr) {
  return addr == GAIN_P || addr == GAIN_I || addr == GEAR || addr == CODES || addr == FINE_START;
}

bool valid(unsigned addr, unsigned value) {
  switch (addr) {
    case CTRL: return fits(value, 5);
    case GAIN_P: return fits(value, 16) && (value & 0xFF) != 0 && (value >> 8) != 0;
    case GAIN_I: return fits(value, 16);
    case GEAR: return fits(value, 15) && (value >> 8) != 0x40;   // trim -64 is out of range
    case CODES: return (value & ~0x1F1Fu) == 0;
    case FINE_START: return value <= kFineMax;
    case FCAL_WINDOW: return fits(value, 16) && (value & 0xFF) != 0 && (value >> 8) != 0;
    case FCAL_TIMEOUT: return fits(value, 16) && value != 0;
    case RELOCK: return fits(value, 16);
    default: return false;
  }
}

}  // namespace

const char* error_name(Error e) {
  switch (e) {
    case Error::none: return "none";
    case Error::bad_argument: return "bad_argument";
    case Error::no_device: return "no_device";
    case Error::fcal_no_answer: return "fcal_no_answer";
    case Error::fcal_timeout: return "fcal_timeout";
    case Error::fcal_dead_ring: return "fcal_dead_ring";
    case Error::fcal_no_band: return "fcal_no_band";
    case Error::search_no_answer: return "search_no_answer";
    case Error::search_no_data: return "search_no_data";
    case Error::search_no_code: return "search_no_code";
    case Error::window_no_answer: return "window_no_answer";
    case Error::window_no_data: return "window_no_data";
    case Error::lock_lost: return "lock_lost";
    case Error::fine_at_limit: return "fine_at_limit";
    case Error::trim_no_answer: return "trim_no_answer";
    case Error::trim_at_limit: return "trim_at_limit";
  }
  return "unknown";
}

const char* step_name(Step s) {
  switch (s) {
    case Step::none: return "none";
    case Step::power_up: return "power_up";
    case Step::configure: return "configure";
    case Step::fcal: return "fcal";
    case Step::trim: return "trim";
    case Step::retrim: return "retrim";
    case Step::release: return "release";
    case Step::search: return "search";
    case Step::lock_check: return "lock_check";
  }
  return "unknown";
}

Trainer::Trainer(const Bus& bus, const Settings& settings) : bus_(bus), settings_(settings) {}

int Trainer::poll(uint16_t mask, unsigned limit, unsigned addr) {
  int s = bus_.read(addr);
  for (unsigned n = 0; !(s & mask) && n < limit; ++n) {
    bus_.wait(1);
    s = bus_.read(addr);
  }
  status_ = addr == STATUS ? s : bus_.read(STATUS);
  return s;
}

Error Trainer::write_register(unsigned addr, unsigned value) {
  if (addr >= REG_COUNT || !valid(addr, value)) return Error::bad_argument;
  if (held_only(addr) && (bus_.read(CTRL) & kLoopRun)) return Error::bad_argument;
  bus_.write(addr, static_cast<uint16_t>(value));
  return Error::none;
}

// a write that is skipped when the register already holds the value
Error Trainer::set(unsigned addr, unsigned value) {
  if (addr < REG_COUNT && valid(addr, value) && bus_.read(addr) == value) return Error::none;
  return write_register(addr, value);
}

Error Trainer::set_codes(unsigned band, unsigned ctle) {
  if (band > kCodeMax || ctle > kCodeMax) return Error::bad_argument;
  return write_register(CODES, band << 8 | ctle);
}

Error Trainer::set_fine_start(unsigned fine) { return write_register(FINE_START, fine); }

void Trainer::hold() {
  if (bus_.read(CTRL) != 0) bus_.write(CTRL, 0);
}

Error Trainer::power_up() {
  bus_.reset();
  return bus_.read(ID) == kIdValue ? Error::none : Error::no_device;
}

Error Trainer::configure() {
  const Settings& s = settings_;
  const unsigned values[][2] = {
      {GAIN_P, s.kp_acq << 8 | s.kp},
      {GAIN_I, s.ki_acq << 8 | s.ki},
      {GEAR, (bus_.read(GEAR) & 0x7F00u) | s.gear},
      {FCAL_WINDOW, s.fine_window << 8 | s.band_window},
      {FCAL_TIMEOUT, s.fcal_timeout},
      {RELOCK, s.relock},
  };
  const bool bytes = fits(s.gear, 8) && fits(s.kp, 8) && fits(s.kp_acq, 8) && fits(s.ki, 8) &&
                     fits(s.ki_acq, 8) && fits(s.band_window, 8) && fits(s.fine_window, 8);
  if (!bytes || s.lock_windows == 0) return Error::bad_argument;
  for (const auto& v : values)
    if (!valid(v[0], v[1])) return Error::bad_argument;
  for (const auto& v : values) {
    const Error e = set(v[0], v[1]);
    if (e != Error::none) return e;
  }
  return Error::none;
}

Error Trainer::calibrate() {
  fcal_fine_ = -1;
  bus_.write(CTRL, kFcalStart);
  const int s = poll(kFcalDone, settings_.fcal_limit);
  if (!(s & kFcalDone)) return Error::fcal_no_answer;
  if (!(s & kFcalError)) {
    fcal_fine_ = bus_.read(FINE_START) & kFineMax;
    return Error::none;
  }
  if (s & kRingDead) return Error::fcal_dead_ring;
  if (s & kFcalTimeout) return Error::fcal_timeout;
  return Error::fcal_no_band;
}

Error Trainer::release_loop() {
  bus_.write(CTRL, kLoopRun);
  bus_.wait(settings_.acquire);
  return Error::none;
}

Error Trainer::search_ctle() {
  bus_.write(CTRL, kLoopRun | kSearchStart);
  const int s = poll(kSearchDone, settings_.search_limit);
  if (!(s & kSearchDone)) return Error::search_no_answer;
  if (s & kSearchError) return (s & kWindowQuiet) ? Error::search_no_data : Error::search_no_code;
  bus_.wait(bus_.read(RELOCK));
  return Error::none;
}

Error Trainer::trim_offset() {
  if (!bus_.idle) return Error::bad_argument;
  const bool running = bus_.read(CTRL) & kLoopRun;
  const unsigned fine = running ? bus_.read(FINE_READ) & kFineMax : bus_.read(FINE_START);
  bus_.write(CTRL, 0);
  bus_.write(FINE_START, fine);
  bus_.idle(true);
  bus_.write(CTRL, kTrimStart);
  bus_.wait(kWindowSettle);
  const int s = poll(kTrimDone, settings_.trim_limit, CTRL);
  bus_.idle(false);
  if (!(s & kTrimDone)) return Error::trim_no_answer;
  if (s & kTrimError) return Error::trim_at_limit;
  if (running) {
    bus_.write(CTRL, kLoopRun);
    bus_.wait(bus_.read(RELOCK));
  }
  return Error::none;
}

Error Trainer::check_lock(long* errors) {
  long total = 0;
  for (unsigned w = 0; w < settings_.lock_windows; ++w) {
    bus_.write(CTRL, kLoopRun | kWindowStart);
    bus_.wait(kWindowSettle);
    const int s = poll(kWindowDone, settings_.window_limit);
    if (!(s & kWindowDone)) return Error::window_no_answer;
    if (s & kWindowQuiet) return Error::window_no_data;
    total += bus_.read(ERRORS);
  }
  if (errors) *errors = total;
  if (total > 0) return Error::lock_lost;
  const unsigned fine = bus_.read(FINE_READ) & kFineMax;
  return (fine == 0 || fine == kFineMax) ? Error::fine_at_limit : Error::none;
}

Readback Trainer::read_back() {
  Readback r;
  const uint16_t codes = bus_.read(CODES);
  r.band = codes >> 8 & kCodeMax;
  r.ctle = codes & kCodeMax;
  r.fine_start = bus_.read(FINE_START) & kFineMax;
  r.fine = bus_.read(FINE_READ) & kFineMax;
  const int trim = bus_.read(GEAR) >> 8 & 0x7F;
  r.trim = trim >= 64 ? trim - 128 : trim;
  r.integ = bus_.read(INTEG_READ) / 128.0;
  r.ctle_pass = bus_.read(CTLE_PASS);
  r.errors = bus_.read(ERRORS);
  r.fcal_count = bus_.read(FCAL_COUNT);
  r.status = bus_.read(STATUS);
  return r;
}

Result Trainer::train() {
  Result r;
  const auto failed = [&](Step step, Error e) {
    if (e == Error::none) return false;
    r.error = e;
    r.step = step;
    r.status = status_;
    return true;
  };
  if (failed(Step::power_up, power_up()) || failed(Step::configure, configure()) ||
      failed(Step::fcal, calibrate()) || failed(Step::trim, trim_offset()) ||
      failed(Step::release, release_loop()) || failed(Step::search, search_ctle()) ||
      failed(Step::retrim, trim_offset()) || failed(Step::lock_check, check_lock(&r.errors)))
    hold();
  r.fcal_fine = fcal_fine_;
  r.codes = read_back();
  return r;
}

}  // namespace lewvane
