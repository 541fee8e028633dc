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
                          {16, 0, "address 16"},
                          {GEAR, 0x8000, "GEAR bit 15"},
                          {GEAR, 0x4000 | 32, "GEAR with trim code -64"}};
  for (const Write& w : writes)
    c.check(fw.write_register(w.addr, w.value) == Error::bad_argument,
            fmt("%s refused", w.what));
  c.check(fw.set_codes(32, 0) == Error::bad_argument && fw.set_codes(3, 32) == Error::bad_argument,
          "set_codes refuses band 32 and CTLE code 32");
  c.check(snapshot() == before, "registers 0..8 unchanged");

  c.check(fw.set_fine_start(300) == Error::none && b.read(FINE_START) == 300,
          "FINE_START 300 written while the loop is held");
  c.check(fw.write_register(CTRL, kLoopRun) == Error::none, "loop released");
  c.check(fw.set_fine_start(301) == Error::bad_argument && b.read(FINE_START) == 300,
          "FINE_START refused while the loop runs");
  c.check(fw.set_codes(3, 5) == Error::bad_argument, "CODES refused while the loop runs");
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
             {FINE_START, kFineStartReset}, {FCAL_WINDOW, 0xA020}, {FCAL_TIMEOUT, 256},
             {RELOCK, 100}, {ID, kIdValue}};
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
  fcal_error_cases(loaded.front(), tally);
  search_error_cases(loaded.front(), tally);
  trim_cases(loaded.front(), tally);
  lock_error_cases(loaded.front(), tally);
  range_cases(loaded.front(), tally);
  register_file_cases(tally);
  std::printf("%d passed, %d failed\n", tally.passed, tally.failed);
  return tally.failed ? 1 : 0;
}
