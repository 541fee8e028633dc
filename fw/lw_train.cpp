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
  return addr == GAIN_P || addr == GAIN_I || addr == GEAR || addr == CODES || addr == FINE_START ||
         addr == RATE || addr == FCAL_RATIO;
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
    case RATE: return value <= 3;
    case FCAL_RATIO: return fits(value, 16) && value != 0;
    default: return false;
  }
}

// fcal's target for the ring at bps x 2^log2m / 8, against the 100 MHz refclk, in 5.11
constexpr unsigned ratio_for(double bps, unsigned log2m) {
  return static_cast<unsigned>(bps * (1u << log2m) / 8 / 100e6 * 2048 + 0.5);
}

// the fine window that holds 2,560 ck0 counts (400 ppm) at that ratio
constexpr unsigned window_for(unsigned ratio) { return (2560u * 2048u + ratio - 1) / ratio; }

constexpr Rate rate(double bps, unsigned log2m, unsigned kp, unsigned kp_acq, unsigned ki,
                    unsigned ki_acq, unsigned gear) {
  return Rate{bps, log2m, ratio_for(bps, log2m), window_for(ratio_for(bps, log2m)),
              kp, kp_acq, ki, ki_acq, gear};
}

}  // namespace

// gains from the model's jitter tolerance at each rate (model/lewvane/rates.py): Kp 3 for 3x slew
// at 0.5 UIpp and 2 MHz x R / 12.8 Gb/s, Ki 8 Kp, the gear 32 m updates up to 128
const Rate kRates[] = {
    rate(9.95328e9, 0, 3, 8, 24, 64, 32),     // OC-192
    rate(10.3125e9, 0, 3, 8, 24, 64, 32),     // 10GBASE-R
    rate(10.709e9, 0, 3, 8, 24, 64, 32),      // OTU2
    rate(11.09e9, 0, 3, 8, 24, 64, 32),       // OTU2e
    rate(12.8e9, 0, 2, 8, 16, 64, 32),
    rate(5.15625e9, 1, 3, 8, 24, 64, 64),
    rate(6.144e9, 1, 3, 8, 24, 64, 64),       // CPRI
    rate(6.25e9, 1, 3, 8, 24, 64, 64),
    rate(2.48832e9, 2, 3, 8, 24, 64, 128),    // OC-48
    rate(2.5e9, 2, 3, 8, 24, 64, 128),
    rate(3.125e9, 2, 3, 8, 24, 64, 128),      // XAUI
    rate(1.25e9, 3, 3, 16, 24, 128, 128),     // 1000BASE-X
};
const unsigned kRateCount = sizeof kRates / sizeof kRates[0];

const Rate* find_rate(double bps) {
  for (unsigned k = 0; k < kRateCount; ++k)
    if (bps > kRates[k].bps * (1 - 1e-6) && bps < kRates[k].bps * (1 + 1e-6)) return &kRates[k];
  return nullptr;
}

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
    case Error::rate_unknown: return "rate_unknown";
    case Error::rate_out_of_reach: return "rate_out_of_reach";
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

Error Trainer::set_rate(double rate_bps) {
  const Rate* r = find_rate(rate_bps);
  if (!r) return Error::rate_unknown;
  if (bus_.read(CTRL) & kLoopRun) return Error::bad_argument;
  settings_.kp = r->kp;
  settings_.kp_acq = r->kp_acq;
  settings_.ki = r->ki;
  settings_.ki_acq = r->ki_acq;
  settings_.gear = r->gear;
  settings_.fine_window = r->fine_window;
  Error e = set(RATE, r->log2m);
  if (e == Error::none) e = set(FCAL_RATIO, r->ratio);
  return e == Error::none ? configure() : e;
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

Result Trainer::train() { return run(nullptr); }

Result Trainer::train(double rate_bps) {
  const Rate* rate = find_rate(rate_bps);
  if (rate) return run(rate);
  hold();
  Result r;
  r.error = Error::rate_unknown;
  r.step = Step::configure;
  r.status = bus_.read(STATUS);
  r.codes = read_back();
  return r;
}

Result Trainer::run(const Rate* rate) {
  Result r;
  const auto failed = [&](Step step, Error e) {
    if (e == Error::none) return false;
    r.error = e;
    r.step = step;
    r.status = status_;
    return true;
  };
  const auto fcal = [&] {
    const Error e = calibrate();
    return rate && e == Error::fcal_no_band ? Error::rate_out_of_reach : e;
  };
  if (failed(Step::power_up, power_up()) ||
      failed(Step::configure, rate ? set_rate(rate->bps) : configure()) ||
      failed(Step::fcal, fcal()) || failed(Step::trim, trim_offset()) ||
      failed(Step::release, release_loop()) || failed(Step::search, search_ctle()) ||
      failed(Step::retrim, trim_offset()) || failed(Step::lock_check, check_lock(&r.errors)))
    hold();
  r.fcal_fine = fcal_fine_;
  r.codes = read_back();
  return r;
}

}  // namespace lewvane
