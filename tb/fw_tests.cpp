// The training firmware's tests: its sequence on the logic around the model at each corner's
// export and data rate, its error paths, and writes out of range; the answers it gives to a
// register file that never finishes or reads wrong.
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

#include "lane_bench.h"
#include "lw_train.h"

using namespace lewvane;
using lane::Bench;
using lane::Case;
using lane::Export;
using lane::fmt;
using lane::Setup;

namespace {

constexpr uint16_t kCodesReset = 0x1010;
constexpr uint16_t kFineStartReset = 0x0100;
constexpr uint16_t kGainPReset = 0x0802;
constexpr uint16_t kRatioReset = 0x8000;
constexpr double kLockLimitUs = 150;
constexpr unsigned kWatched = 200;       // refclk cycles of data checked after training

struct Tally {
  int passed = 0, failed = 0;
  void add(const Case& c) {
    passed += c.checks - c.fails;
    failed += c.fails;
  }
};

bool busy(int status) { return status & (kFcalBusy | kSearchBusy | kWindowBusy); }

// the sequence at one corner and data rate; the trace of the run goes to `trace` when set
void sequence_case(const Export& ex, double ppm, std::FILE* trace, Tally& tally) {
  Setup s;
  s.ppm = ppm;
  s.seed = 23;
  Bench b(ex, s);
  Case c(fmt("sequence_%s_%+g_ppm", ex.corner.c_str(), ppm));
  b.trace_to(trace);
  Trainer fw(b.bus());
  const Result r = fw.train();
  b.trace_to(nullptr);
  const double took_us = 1e6 * b.now();
  const int band = lane::nearer_band(b.dco(), lane::kTarget);
  const double fine = lane::code_for(b.dco(), band, lane::kTarget);
  const double integ_want = lane::code_for(b.dco(), band, lane::kTarget * (1 + 1e-6 * ppm));
  c.check(r.error == Error::none, fmt("trained without error (%s at %s, status 0x%04x)",
                                      error_name(r.error), step_name(r.step), r.status));
  c.check(r.codes.band == band, fmt("band %d is the nearer band %d", r.codes.band, band));
  c.check(std::fabs(r.fcal_fine - fine) <= 2.5,
          fmt("fcal's fine %d within 2 LSB of %.2f", r.fcal_fine, fine));
  const int cap = r.codes.ctle & 7, res = r.codes.ctle >> 3;
  c.check((r.codes.ctle_pass >> cap & 1) && (r.codes.ctle_pass >> (8 + res) & 1),
          fmt("CTLE code %d has its capacitor and resistor codes among those passed (0x%03x)",
              r.codes.ctle, r.codes.ctle_pass));
  c.check(r.errors == 0 && r.codes.errors == 0,
          fmt("lock check: %ld PRBS7 errors, ERRORS reads %d", r.errors, r.codes.errors));
  c.check(std::fabs(r.codes.integ - integ_want) <= 1,
          fmt("integrator %.2f within 1 LSB of %.2f", r.codes.integ, integ_want));
  c.check(took_us <= kLockLimitUs, fmt("reset to the lock check's end %.2f us", took_us));
  c.check((b.read(CTRL) & (kLoopRun | kTrimBusy)) == kLoopRun && !busy(b.read(STATUS)),
          "the loop runs and nothing is busy after training");
  c.check(std::abs(r.codes.trim) <= 1, fmt("trim code %d with no front-end offset", r.codes.trim));
  b.clear_counts();
  b.cycles(kWatched);
  c.check(b.bits_checked() > 10000 && b.errors() == 0,
          fmt("%ld of %ld bits wrong over 2 us after training", b.errors(), b.bits_checked()));
  c.done();
  tally.add(c);
}

// a failed step: its error code, the loop held, nothing busy
void check_failed(Case& c, Bench& b, const Result& r, Error want, Step step) {
  c.check(r.error == want && r.step == step,
          fmt("%s at %s (%s at %s expected, status 0x%04x)", error_name(r.error),
              step_name(r.step), error_name(want), step_name(step), r.status));
  c.check((b.read(CTRL) & (kLoopRun | kTrimBusy)) == 0,
          fmt("loop held, no trim busy: CTRL reads 0x%04x", b.read(CTRL)));
  c.check(!busy(b.read(STATUS)), fmt("nothing busy: STATUS 0x%04x", b.read(STATUS)));
}

// fcal's three errors: the codes stay at their reset values
void fcal_error_cases(const Export& ex, Tally& tally) {
  struct Slip {
    const char* name;
    Error want;
    Setup setup;
    unsigned timeout;
  };
  Setup slow, stopped, dead;
  slow.dco_scale = 0.6;
  stopped.stop_dco_at = 3e-6;
  dead.kicks_to_start = -1;
  const Slip slips[] = {{"fcal_no_band_ring_at_0.6", Error::fcal_no_band, slow, 256},
                        {"fcal_timeout_ring_stops", Error::fcal_timeout, stopped, 64},
                        {"fcal_dead_ring", Error::fcal_dead_ring, dead, 256}};
  for (const Slip& slip : slips) {
    Bench b(ex, slip.setup);
    Case c(slip.name);
    Settings settings;
    settings.fcal_timeout = slip.timeout;
    const Result r = Trainer(b.bus(), settings).train();
    check_failed(c, b, r, slip.want, Step::fcal);
    c.check(b.read(CODES) == kCodesReset && b.read(FINE_START) == kFineStartReset,
            fmt("CODES 0x%04x and FINE_START 0x%04x at their reset values", b.read(CODES),
                b.read(FINE_START)));
    c.done();
    tally.add(c);
  }
}

// the CTLE search finds no code: an idle line and a stuck data sampler
void search_error_cases(const Export& ex, Tally& tally) {
  for (const bool idle : {true, false}) {
    Setup s;
    s.seed = 7;
    if (!idle) s.stuck_data = 3;
    Bench b(ex, s);
    Case c(idle ? "search_no_data_idle_line" : "search_no_code_d3_stuck_at_0");
    Result r;
    if (idle) {
      // the host parks its line after the trim
      Trainer fw(b.bus());
      fw.power_up();
      fw.configure();
      fw.calibrate();
      fw.trim_offset();
      b.hold_line(0);
      fw.release_loop();
      r.error = fw.search_ctle();
      r.step = Step::search;
      r.status = fw.last_status();
      fw.hold();
      r.codes = fw.read_back();
    } else {
      r = Trainer(b.bus()).train();
    }
    check_failed(c, b, r, idle ? Error::search_no_data : Error::search_no_code, Step::search);
    c.check((r.codes.ctle == (kCodesReset & 31)) && r.codes.ctle_pass == 0,
            fmt("CTLE code %d kept, no code passed (0x%03x)", r.codes.ctle, r.codes.ctle_pass));
    c.check(r.codes.band == lane::nearer_band(b.dco(), lane::kTarget),
            fmt("fcal's band %d kept", r.codes.band));
    c.done();
    tally.add(c);
  }
}

// the offset trim: offsets inside the range trained to within one step, and the errors
void trim_cases(const Export& ex, Tally& tally) {
  for (const double offset : {0.030, -0.045, 0.004}) {
    Setup s;
    s.seed = 31;
    s.frontend_offset = offset;
    Bench b(ex, s);
    Case c(fmt("trim_%+.0f_mv", 1e3 * offset));
    const Result r = Trainer(b.bus()).train();
    const double residue = offset + r.codes.trim * lane::kTrimLsb;
    c.check(r.error == Error::none, fmt("trained without error (%s at %s)",
                                        error_name(r.error), step_name(r.step)));
    c.check(std::fabs(residue) <= lane::kTrimLsb,
            fmt("trim code %d leaves %.2f mV, within one step", r.codes.trim, 1e3 * residue));
    c.check(r.codes.trim * offset < 0, "the code's sign against the offset's");
    c.check(b.trim() == r.codes.trim && !b.shorted(),
            fmt("the DAC holds the code, inputs open (pins %d, CTRL 0x%04x, short %d)", b.trim(),
                b.read(CTRL), b.shorted()));
    c.done();
    tally.add(c);
  }
  {
    Setup s;
    s.frontend_offset = 0.12;
    Bench b(ex, s);
    Case c("trim_at_limit_offset_120_mv");
    const Result r = Trainer(b.bus()).train();
    check_failed(c, b, r, Error::trim_at_limit, Step::trim);
    c.check(r.codes.trim == -kTrimMax && !b.shorted(),
            fmt("trim code %d at the range's end, inputs open", r.codes.trim));
    c.done();
    tally.add(c);
  }
  {
    Setup s;
    s.ignores_idle = true;
    Bench b(ex, s);
    Case c("trim_at_limit_host_sends_a_parked_line");
    b.hold_line(1);
    const Result r = Trainer(b.bus()).train();
    check_failed(c, b, r, Error::trim_at_limit, Step::trim);
    c.done();
    tally.add(c);
  }
  {
    Bench b(ex, Setup());
    Case c("trim_no_answer_ring_stops");
    Settings settings;
    settings.trim_limit = 500;
    Trainer fw(b.bus(), settings);
    c.check(fw.power_up() == Error::none && fw.configure() == Error::none &&
                fw.calibrate() == Error::none, "fcal done");
    const int fine = b.read(FINE_START);
    b.stop_ring_at(b.now());
    const Error e = fw.trim_offset();
    c.check(e == Error::trim_no_answer, fmt("%s (trim_no_answer expected)", error_name(e)));
    c.check(b.read(FINE_START) == fine && (b.read(CTRL) & kLoopRun) == 0,
            "fcal's fine put back, the loop held");
    c.done();
    tally.add(c);
  }
}

// lock lost after training: the trained code turns noisy, the ring drifts out of range, the
// ring stops
void lock_error_cases(const Export& ex, Tally& tally) {
  enum Slip { noisy, drift, stop };
  for (const Slip slip : {noisy, drift, stop}) {
    Setup s;
    s.seed = 29;
    Bench b(ex, s);
    Trainer fw(b.bus());
    const Result trained = fw.train();
    const char* names[] = {"lock_lost_noisy_line", "lock_lost_ring_out_of_range",
                           "window_no_answer_ring_stops"};
    Case c(names[slip]);
    c.check(trained.error == Error::none, fmt("trained first (%s)", error_name(trained.error)));
    if (slip == noisy) b.make_noisy(trained.codes.ctle);
    if (slip == drift) b.dco().fine_shift = 600;
    if (slip == stop) b.stop_ring_at(b.now());
    b.cycles(slip == drift ? 2000 : 10);
    long errors = -1;
    const Error e = fw.check_lock(&errors);
    if (slip == stop) {
      c.check(e == Error::window_no_answer, fmt("%s (window_no_answer expected)", error_name(e)));
    } else {
      c.check(e == Error::lock_lost && errors > 0,
              fmt("%s with %ld PRBS7 errors (lock_lost expected)", error_name(e), errors));
    }
    fw.hold();
    c.check((b.read(CTRL) & kLoopRun) == 0, "loop held after the error");
    c.done();
    tally.add(c);
  }
}

// writes out of range or to read-only registers leave every register as it was
void range_cases(const Export& ex, Tally& tally) {
  Bench b(ex, Setup());
  Case c("writes_out_of_range");
  Trainer fw(b.bus());
  c.check(fw.power_up() == Error::none, "the register block answers with its ID");
  std::vector<uint16_t> before;
  const auto snapshot = [&b] {
    std::vector<uint16_t> v;
    for (unsigned a = CTRL; a <= RELOCK; ++a) v.push_back(b.read(a));
    v.push_back(b.read(RATE));
    v.push_back(b.read(FCAL_RATIO));
    return v;
  };
  before = snapshot();
  struct Write {
    unsigned addr, value;
    const char* what;
  };
  const Write writes[] = {{FINE_START, 512, "FINE_START 512"},
                          {CODES, 0x2010, "CODES band 32"},
                          {CODES, 0x1020, "CODES CTLE code 32"},
                          {GAIN_P, 0x0800, "GAIN_P with Kp 0"},
                          {FCAL_WINDOW, 0xA000, "FCAL_WINDOW with a band window of 0"},
                          {FCAL_TIMEOUT, 0, "FCAL_TIMEOUT 0"},
                          {CTRL, 0x20, "CTRL bit 5"},
                          {STATUS, 0, "STATUS (read-only)"},
                          {ID, 0, "ID (read-only)"},
                          {REG_COUNT, 0, "address 18"},
                          {RATE, 4, "RATE 4"},
                          {FCAL_RATIO, 0, "FCAL_RATIO 0"},
                          {GEAR, 0x8000, "GEAR bit 15"},
                          {GEAR, 0x4000 | 32, "GEAR with trim code -64"}};
  for (const Write& w : writes)
    c.check(fw.write_register(w.addr, w.value) == Error::bad_argument,
            fmt("%s refused", w.what));
  c.check(fw.set_codes(32, 0) == Error::bad_argument && fw.set_codes(3, 32) == Error::bad_argument,
          "set_codes refuses band 32 and CTLE code 32");
  c.check(snapshot() == before, "registers 0..8, RATE and FCAL_RATIO unchanged");

  c.check(fw.set_fine_start(300) == Error::none && b.read(FINE_START) == 300,
          "FINE_START 300 written while the loop is held");
  c.check(fw.write_register(CTRL, kLoopRun) == Error::none, "loop released");
  c.check(fw.set_fine_start(301) == Error::bad_argument && b.read(FINE_START) == 300,
          "FINE_START refused while the loop runs");
  c.check(fw.set_codes(3, 5) == Error::bad_argument, "CODES refused while the loop runs");
  c.check(fw.write_register(RATE, 1) == Error::bad_argument &&
              fw.write_register(FCAL_RATIO, 32000) == Error::bad_argument &&
              fw.set_rate(6.25e9) == Error::bad_argument && b.read(RATE) == 0 &&
              b.read(FCAL_RATIO) == kRatioReset,
          "RATE, FCAL_RATIO and set_rate refused while the loop runs");
  c.done();
  tally.add(c);

  Bench b2(ex, Setup());
  Case c2("settings_out_of_range");
  Settings settings;
  settings.kp = 256;
  const Result r = Trainer(b2.bus(), settings).train();
  check_failed(c2, b2, r, Error::bad_argument, Step::configure);
  c2.check(b2.read(GAIN_P) == kGainPReset && !(b2.read(STATUS) & kFcalDone),
           fmt("GAIN_P 0x%04x at its reset value, fcal not started", b2.read(GAIN_P)));
  c2.done();
  tally.add(c2);
}

// a register file whose answers the test sets: every write and wait is counted
struct FakeRegs {
  std::map<unsigned, uint16_t> value;
  int writes = 0;
  long waited = 0;
  Bus bus() {
    return Bus{[this](unsigned a) { return value.count(a) ? value[a] : uint16_t(0); },
               [this](unsigned a, uint16_t v) {
                 ++writes;
                 if (a != CTRL) value[a] = v;
               },
               [this](unsigned n) { waited += n; }, [] {}};
  }
};

FakeRegs reset_regs() {
  FakeRegs f;
  f.value = {{GAIN_P, 0x0802}, {GAIN_I, 0x4010}, {GEAR, 32},  {CODES, kCodesReset},
             {FINE_START, kFineStartReset}, {FCAL_WINDOW, 0xA020}, {FCAL_TIMEOUT, 64},
             {RELOCK, 100}, {ID, kIdValue}, {RATE, 0}, {FCAL_RATIO, kRatioReset}};
  return f;
}

void register_file_cases(Tally& tally) {
  Case c("register_file_answers");
  {
    FakeRegs f = reset_regs();
    f.value[ID] = 0;
    const Result r = Trainer(f.bus()).train();
    c.check(r.error == Error::no_device && r.step == Step::power_up,
            fmt("ID 0x0000: %s at %s", error_name(r.error), step_name(r.step)));
  }
  {
    FakeRegs f = reset_regs();
    const Error same = Trainer(f.bus()).configure();
    c.check(same == Error::none && f.writes == 0,
            fmt("settings at the reset values: %s, %d writes", error_name(same), f.writes));
    Settings s;
    s.relock = 200;
    const Error changed = Trainer(f.bus(), s).configure();
    c.check(changed == Error::none && f.writes == 1 && f.value[RELOCK] == 200,
            fmt("one setting changed: %s, %d write, RELOCK %d", error_name(changed), f.writes,
                f.value[RELOCK]));
  }
  {
    FakeRegs f = reset_regs();
    Settings s;
    s.fcal_limit = 500;
    const Error e = Trainer(f.bus(), s).calibrate();
    c.check(e == Error::fcal_no_answer && f.waited == 500,
            fmt("fcal never done: %s after %ld cycles (500)", error_name(e), f.waited));
  }
  {
    FakeRegs f = reset_regs();
    Settings s;
    s.search_limit = 300;
    const Error e = Trainer(f.bus(), s).search_ctle();
    c.check(e == Error::search_no_answer && f.waited == 300,
            fmt("search never done: %s after %ld cycles (300)", error_name(e), f.waited));
  }
  {
    FakeRegs f = reset_regs();
    f.value[STATUS] = kSearchDone;
    const Error e = Trainer(f.bus()).search_ctle();
    c.check(e == Error::none && f.waited == 100,
            fmt("search done: %s, the relock wait of RELOCK (%ld cycles, 100)", error_name(e),
                f.waited));
  }
  for (const int fine : {0, 511, 1, 510}) {
    FakeRegs f = reset_regs();
    f.value[STATUS] = kWindowDone;
    f.value[FINE_READ] = fine;
    const Error e = Trainer(f.bus()).check_lock();
    const bool limit = fine == 0 || fine == 511;
    c.check(e == (limit ? Error::fine_at_limit : Error::none),
            fmt("no errors, fine %d: %s", fine, error_name(e)));
  }
  {
    FakeRegs f = reset_regs();
    f.value[STATUS] = kWindowDone | kWindowQuiet;
    f.value[FINE_READ] = 256;
    const Error e = Trainer(f.bus()).check_lock();
    c.check(e == Error::window_no_data,
            fmt("a window short of transitions: %s", error_name(e)));
  }
  {
    FakeRegs f = reset_regs();
    Settings s;
    s.lock_windows = 3;
    f.value[STATUS] = kWindowDone;
    f.value[ERRORS] = 2;
    f.value[FINE_READ] = 256;
    long errors = 0;
    const Error e = Trainer(f.bus(), s).check_lock(&errors);
    c.check(e == Error::lock_lost && errors == 6,
            fmt("three windows of 2 errors: %s, %ld errors", error_name(e), errors));
  }
  {
    const struct {
      int status;
      Error want;
    } fcal[] = {{kFcalDone, Error::none},
                {kFcalDone | kFcalError, Error::fcal_no_band},
                {kFcalDone | kFcalError | kFcalTimeout, Error::fcal_timeout},
                {kFcalDone | kFcalError | kRingRetried | kRingDead, Error::fcal_dead_ring}};
    for (const auto& k : fcal) {
      FakeRegs f = reset_regs();
      f.value[STATUS] = k.status;
      const Error e = Trainer(f.bus()).calibrate();
      c.check(e == k.want, fmt("fcal STATUS 0x%04x: %s", k.status, error_name(e)));
    }
  }
  {
    FakeRegs f = reset_regs();
    f.value[CTRL] = kLoopRun;
    const Error set = Trainer(f.bus()).set_rate(7e9);
    const int after_set = f.writes;
    const Result r = Trainer(f.bus()).train(7e9);
    c.check(set == Error::rate_unknown && after_set == 0 && r.error == Error::rate_unknown &&
                f.writes == 1,
            fmt("7 Gb/s with the loop running: set_rate %s with %d writes, train %s with %d "
                "write (the hold)", error_name(set), after_set, error_name(r.error), f.writes));
  }
  c.done();
  tally.add(c);
}

// every entry of the rate table: fcal's ratio from the rate, a fine window of 2,500 counts or
// more, the ring at 1.244-1.6 GHz for its m, and find_rate's answers
void rate_table_case(Tally& tally) {
  Case c("rate_table");
  c.check(kRateCount == 12, fmt("%u rates in the table, 12 expected", kRateCount));
  for (unsigned k = 0; k < kRateCount; ++k) {
    const Rate& r = kRates[k];
    const unsigned m = 1u << r.log2m;
    const double ring = r.bps * m / 8;
    const long ratio = std::lround(ring / 100e6 * 2048);
    const double counts = r.fine_window * r.ratio / 2048.0;
    c.check(r.log2m <= 3 && ring >= 1.244e9 && ring <= 1.6e9 * (1 + 1e-9),
            fmt("%g Gb/s at m = %u: ring at %.4f GHz, inside 1.244-1.6 GHz", 1e-9 * r.bps, m,
                1e-9 * ring));
    c.check(r.ratio == ratio, fmt("%g Gb/s: FCAL_RATIO %u, round(%.6f x 2048) = %ld",
                                  1e-9 * r.bps, r.ratio, ring / 100e6, ratio));
    c.check(r.fine_window <= 255 && counts >= 2500,
            fmt("%g Gb/s: fine window %u refclk cycles, %.0f ck0 counts (2,500 or more)",
                1e-9 * r.bps, r.fine_window, counts));
    c.check(r.kp >= 1 && r.kp <= 255 && r.kp_acq >= 1 && r.kp_acq <= 255 && r.ki <= 255 &&
                r.ki_acq <= 255 && r.gear <= 255,
            fmt("%g Gb/s: gains Kp %u/%u, Ki %u/%u, gear %u fit their fields", 1e-9 * r.bps, r.kp,
                r.kp_acq, r.ki, r.ki_acq, r.gear));
    c.check(find_rate(r.bps) == &r && find_rate(r.bps * (1 + 0.9e-6)) == &r &&
                find_rate(r.bps * (1 + 2e-6)) == nullptr,
            fmt("%g Gb/s: found within 1 ppm and not at 2 ppm", 1e-9 * r.bps));
  }
  c.done();
  tally.add(c);
}

// a rate whose ring frequency no band reaches: fcal's error as rate_out_of_reach, the loop held
void rate_out_of_reach_cases(const Export& ex, Tally& tally) {
  const struct {
    const char* name;
    double bps;
    int m;
    double scale;
  } slips[] = {{"rate_out_of_reach_6g25_ring_at_0.6", 6.25e9, 2, 0.6},
               {"rate_out_of_reach_1g25_ring_at_1.4", 1.25e9, 8, 1.4}};
  for (const auto& slip : slips) {
    Setup s;
    s.rate_bps = slip.bps;
    s.m = slip.m;
    s.dco_scale = slip.scale;
    Bench b(ex, s);
    Case c(slip.name);
    const double ring = b.ring_hz();
    c.check(b.dco().freq(0, 0) > ring || b.dco().freq(31, 511) < ring,
            fmt("ring at %g: %.1f to %.1f MHz, the rate's %.1f MHz outside", slip.scale,
                1e-6 * b.dco().freq(0, 0), 1e-6 * b.dco().freq(31, 511), 1e-6 * ring));
    const Result r = Trainer(b.bus()).train(slip.bps);
    check_failed(c, b, r, Error::rate_out_of_reach, Step::fcal);
    const Rate* rate = find_rate(slip.bps);
    c.check(b.read(RATE) == static_cast<int>(rate->log2m) &&
                b.read(FCAL_RATIO) == static_cast<int>(rate->ratio),
            fmt("RATE %d and FCAL_RATIO %d of the rate", b.read(RATE), b.read(FCAL_RATIO)));
    c.check(b.read(CODES) == kCodesReset && b.read(FINE_START) == kFineStartReset,
            fmt("CODES 0x%04x and FINE_START 0x%04x at their reset values", b.read(CODES),
                b.read(FINE_START)));
    c.done();
    tally.add(c);
  }
}

// a rate that is not in the table: rate_unknown, and no register written
void rate_unknown_case(const Export& ex, Tally& tally) {
  Bench b(ex, Setup());
  Case c("rate_unknown_7_gbps");
  b.reset();
  std::vector<int> before;
  for (unsigned a = CTRL; a < REG_COUNT; ++a) before.push_back(b.read(a));
  Bus bus = b.bus();
  int writes = 0;
  const auto write = bus.write;
  bus.write = [&writes, write](unsigned a, uint16_t v) {
    ++writes;
    write(a, v);
  };
  Trainer fw(bus);
  const Error set = fw.set_rate(7e9);
  const Result r = fw.train(7e9);
  std::vector<int> after;
  for (unsigned a = CTRL; a < REG_COUNT; ++a) after.push_back(b.read(a));
  c.check(set == Error::rate_unknown && r.error == Error::rate_unknown &&
              r.step == Step::configure,
          fmt("set_rate: %s, train: %s at %s", error_name(set), error_name(r.error),
              step_name(r.step)));
  c.check(writes == 0 && after == before, fmt("%d registers written, every register as it was",
                                              writes));
  c.check((b.read(CTRL) & kLoopRun) == 0 && !busy(b.read(STATUS)), "loop held, nothing busy");
  c.done();
  tally.add(c);
}

// trained at 12.8 Gb/s; a rate not in the table holds the loop; the host moves to 6.25 Gb/s
// (m = 2) and the lane trains again at it
void rate_change_case(const Export& ex, Tally& tally) {
  Setup s;
  s.seed = 37;
  Bench b(ex, s);
  Case c(fmt("rate_change_%s_12g8_to_6g25", ex.corner.c_str()));
  Trainer fw(b.bus());
  const Result first = fw.train(12.8e9);
  c.check(first.error == Error::none && first.errors == 0,
          fmt("trained at 12.8 Gb/s (%s at %s, %ld PRBS7 errors)", error_name(first.error),
              step_name(first.step), first.errors));

  std::vector<int> before;
  for (unsigned a = CTRL + 1; a < REG_COUNT; ++a)
    if (a != STATUS && a != FINE_READ && a != INTEG_READ) before.push_back(b.read(a));
  const Result unknown = fw.train(7e9);
  std::vector<int> after;
  for (unsigned a = CTRL + 1; a < REG_COUNT; ++a)
    if (a != STATUS && a != FINE_READ && a != INTEG_READ) after.push_back(b.read(a));
  c.check(unknown.error == Error::rate_unknown && (b.read(CTRL) & kLoopRun) == 0 &&
              after == before,
          fmt("7 Gb/s while locked: %s, the loop held (CTRL 0x%04x), no other register written",
              error_name(unknown.error), b.read(CTRL)));

  b.change_rate(6.25e9, 2);
  const double t0 = b.now();
  const Result r = fw.train(6.25e9);
  const double took_us = 1e6 * (b.now() - t0);
  const double ring = b.ring_hz();
  const int band = lane::nearer_band(b.dco(), ring);
  const double fine = lane::code_for(b.dco(), band, ring);
  c.check(r.error == Error::none && r.errors == 0 && r.codes.errors == 0,
          fmt("trained at 6.25 Gb/s (%s at %s, status 0x%04x), %ld PRBS7 errors in the lock "
              "check", error_name(r.error), step_name(r.step), r.status, r.errors));
  c.check(b.read(RATE) == 1 && b.read(FCAL_RATIO) == 32000,
          fmt("RATE %d, FCAL_RATIO %d (1, 32000)", b.read(RATE), b.read(FCAL_RATIO)));
  c.check(r.codes.band == band && std::fabs(r.fcal_fine - fine) <= 2.5,
          fmt("fcal: band %d fine %d for %.4f GHz (band %d, fine %.2f)", r.codes.band,
              r.fcal_fine, 1e-9 * ring, band, fine));
  c.check(std::fabs(r.codes.integ - fine) <= 1,
          fmt("integrator %.2f within 1 LSB of %.2f", r.codes.integ, fine));
  c.check((b.read(CTRL) & (kLoopRun | kTrimBusy)) == kLoopRun && !busy(b.read(STATUS)),
          fmt("the loop runs and nothing is busy, %.2f us from the call", took_us));
  b.clear_counts();
  b.cycles(2 * kWatched);
  c.check(b.bits_checked() > 10000 && b.errors() == 0,
          fmt("%ld of %ld bits wrong over 4 us after training", b.errors(), b.bits_checked()));
  c.done();
  tally.add(c);
}

}  // namespace

// --firmware EXPORT... [--trace FILE]: the trace is the first export's run at 0 ppm
int run_firmware_tests(const std::vector<std::string>& exports, const char* trace_path) {
  Tally tally;
  std::FILE* trace = nullptr;
  if (trace_path) {
    if (!(trace = std::fopen(trace_path, "w"))) {
      std::fprintf(stderr, "firmware tests: cannot write %s\n", trace_path);
      return 2;
    }
    std::fprintf(trace, "# time_us band fine ctle errors, one line an update (the firmware's "
                        "training at 0 ppm)\n");
  }
  std::vector<Export> loaded;
  for (const std::string& path : exports) {
    try {
      loaded.push_back(lane::read_export(path));
    } catch (const lane::ExportError& err) {
      std::fprintf(stderr, "firmware tests: %s\n", err.what());
      return 2;
    }
  }
  for (size_t k = 0; k < loaded.size(); ++k)
    for (const double ppm : {-100.0, 0.0, 100.0})
      sequence_case(loaded[k], ppm, k == 0 && ppm == 0 ? trace : nullptr, tally);
  if (trace && std::fclose(trace) != 0) {
    std::fprintf(stderr, "firmware tests: writing %s failed\n", trace_path);
    return 2;
  }
  for (const Export& ex : loaded) rate_change_case(ex, tally);
  fcal_error_cases(loaded.front(), tally);
  search_error_cases(loaded.front(), tally);
  trim_cases(loaded.front(), tally);
  lock_error_cases(loaded.front(), tally);
  range_cases(loaded.front(), tally);
  register_file_cases(tally);
  rate_table_case(tally);
  rate_out_of_reach_cases(loaded.front(), tally);
  rate_unknown_case(loaded.front(), tally);
  std::printf("%d passed, %d failed\n", tally.passed, tally.failed);
  return tally.failed ? 1 : 0;
}
