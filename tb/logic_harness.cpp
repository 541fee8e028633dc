// The logic's self-checking bench: lw_digital (verilated) with its loops closed around the
// model's export.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vlw_digital.h"
#include "lane_bench.h"
#include "lane_model.h"
#include "lw_train.h"
#include "verilated.h"

using lane::Bench;
using lane::Case;
using lane::Dco;
using lane::Export;
using lane::fmt;
using lane::code_for;
using lane::kRefPeriod;
using lane::nearer_band;
using lane::Setup;
using lane::Visit;
using namespace lewvane;

namespace {

constexpr int kLoopCycles = 5;               // ck0 cycles from the start of a sampled period
                                             // to the fine code, older word of a pair
constexpr int kLoopLatency = (kLoopCycles + 1) / 2;  // the same in updates, rounded up
constexpr double kNotLockedUs = 1000;        // lock time printed for a training with a failed
                                             // check: no lock inside the 1 ms watched
constexpr long kLockedCycles = 200;         // refclk cycles watched after training
constexpr double kTempSpan = 85;             // C, the die's range after training
constexpr double kRampLength = 50e-6;        // s for the whole 0..85 C ramp


// centre of the widest run of set bits among the first n (lower centre, lowest run); -1: none
int run_centre(int pass, int n) {
  int best_start = -1, best_len = 0, start = 0, len = 0;
  for (int i = 0; i < n; ++i) {
    if (pass >> i & 1) {
      if (len == 0) start = i;
      if (++len > best_len) {
        best_len = len;
        best_start = start;
      }
    } else {
      len = 0;
    }
  }
  return best_len ? best_start + (best_len - 1) / 2 : -1;
}

// phase move of one fine LSB held for one update (UI), at 1.6 GHz
double lsb_ui(const Dco& dco, int band) {
  return dco.slope_rel * dco.band_hz[band] / lane::kTarget * 2 * 625e-12 / lane::kUi;
}

// a host line rate of the rate table, m samplers a bit, and its figures' tag
struct Line {
  const char* tag;
  double bps;
  int m;
};

// 10.3125 Gb/s at m = 1 and one rate of each m > 1
const Line kLines[] = {{"r10g3125", 10.3125e9, 1}, {"r6g25", 6.25e9, 2}, {"r3g125", 3.125e9, 4},
                       {"r1g25", 1.25e9, 8}};

Setup at_line(const Line& line) {
  Setup s;
  s.rate_bps = line.bps;
  s.m = line.m;
  return s;
}

struct Training {
  int status_fcal = 0, status_search = 0;
  int band = 0, fine_start = 0, ctle = 0, pass = 0;
  int trim = 0;                              // the trim code after the search
  double residue = 0;                        // the offset left at the sampler bus then (V)
  double t_release = 0, t_fcal = 0, t_end = 0;
  bool fcal_ok = false, search_ok = false, trim_ok = false, retrim_ok = false;
};

bool full_rate(const Bench& b) { return b.rate_bps() == 1 / lane::kUi; }

// the registers of the bench's line rate with the loop held: at 12.8 Gb/s the reset values'
// settings, at another rate the firmware's rate table
Error set_line_rate(Trainer& fw, const Bench& b) {
  return full_rate(b) ? fw.configure() : fw.set_rate(b.rate_bps());
}

// the training sequence through the registers, by the firmware's steps, with the bench's own
// watch of the CTLE search; the firmware's lock check comes after it (lock_case)
Training train(Bench& b) {
  Training r;
  Trainer fw(b.bus());
  fw.power_up();
  r.t_release = b.now();
  set_line_rate(fw, b);
  r.fcal_ok = fw.calibrate() == Error::none;
  r.status_fcal = fw.last_status();
  r.t_fcal = b.now();
  int codes = b.read(CODES);
  r.band = codes >> 8 & 31;
  r.fine_start = b.read(FINE_START);
  if (!r.fcal_ok) return r;
  r.trim_ok = fw.trim_offset() == Error::none;
  fw.release_loop();
  b.watch_visits(true, b.read(RELOCK) * kRefPeriod);
  r.search_ok = fw.search_ctle() == Error::none;
  r.status_search = fw.last_status();
  b.watch_visits(false, 0);
  r.pass = b.read(CTLE_PASS);
  r.ctle = b.read(CODES) & 31;
  if (r.search_ok) {
    r.retrim_ok = fw.trim_offset() == Error::none;
    r.trim = b.trim();
    r.residue = b.trimmed_offset();
  }
  r.t_end = b.now();
  return r;
}

// the search's pass bits against the bench's own error counts, visit by visit
void check_search(Case& c, const Training& r, const std::vector<Visit>& visits) {
  c.check(visits.size() == 13 && visits.back().code == r.ctle,
          fmt("the CTLE pins took %zu codes: 12 tried, then the result alone", visits.size()));
  if (visits.size() < 12) return;
  int own = 0;
  bool order = true;
  for (int k = 0; k < 12; ++k) {
    const Visit& v = visits[k];
    bool clean = v.bits > 0 && v.errors == 0;
    int bit = k < 8 ? k : 8 + (k - 8);
    own |= clean << bit;
    int want = k < 8 ? (2 << 3 | k) : ((k - 8) << 3 | (visits[8].code & 7));
    order = order && v.code == want;
  }
  c.check(order, "codes in the set order: caps 0..7 at res 2, then res 0..3 at the best cap");
  c.check(own == r.pass, fmt("pass bits 0x%03x from the PRBS checker equal the bench's own "
                             "error counts 0x%03x", r.pass, own));
  int cap = run_centre(r.pass & 0xFF, 8), res = run_centre(r.pass >> 8 & 15, 4);
  c.check(cap >= 0 && (visits[8].code & 7) == cap,
          fmt("best cap %d is the centre of the widest error-free run", cap));
  c.check(res >= 0 && r.ctle == (res << 3 | cap),
          fmt("final code %d = {res %d, cap %d}", r.ctle, res, cap));
}

struct Lock {
  double lock_us = 0;
  double fcal_ppm = 0;                       // the ring at fcal's codes against the rate's
  Training training;
  double integ = 0;                          // the integrator after the lock checks (LSB)
  double swing_ui = 0;                       // phase swing over those 2 us (UIpp)
  int fails = 0;
};

// extra checks of a case on its bench after the training
using Extra = std::function<void(Case&, Bench&, const Training&)>;

Lock lock_case(const Export& ex, const char* name, const Setup& s, std::vector<Case>& out,
               std::FILE* trace = nullptr, const Extra& extra = nullptr) {
  const double ppm = s.ppm;
  Bench b(ex, s);
  Case c(name);
  b.trace_to(trace);
  Training r = train(b);
  b.trace_to(nullptr);
  if (extra) extra(c, b, r);
  const Dco& dco = b.dco();
  const double ring = b.ring_hz();
  int want_band = nearer_band(dco, ring);
  double want_fine = code_for(dco, want_band, ring);
  const double fcal_ppm = 1e6 * (dco.freq(r.band, r.fine_start) / ring - 1);
  c.check(r.fcal_ok, fmt("fcal done without error (status 0x%04x)", r.status_fcal));
  c.check(r.band == want_band, fmt("band %d is the nearer band %d", r.band, want_band));
  c.check(std::fabs(r.fine_start - want_fine) <= 2.5,
          fmt("fcal's fine %d within 2 LSB of %.2f", r.fine_start, want_fine));
  c.check(r.fine_start >= 26 && r.fine_start <= 485, "fine inside 26..485");
  c.check(r.search_ok, fmt("CTLE search done without error (status 0x%04x)", r.status_search));
  check_search(c, r, b.visits());
  // the specification's 150 us holds at 12.8 Gb/s; at another rate the steps count kept bits
  // and the time is a figure alone
  double lock_us = 1e6 * (r.t_end - r.t_release);
  if (full_rate(b))
    c.check(lock_us <= 150, fmt("training %.1f us, within 150 us", lock_us));
  else
    std::printf("  figure: training %.1f us at %g Gb/s, fcal %.1f us of it\n", lock_us,
                1e-9 * s.rate_bps, 1e6 * (r.t_fcal - r.t_release));
  c.check(r.trim_ok && r.retrim_ok, "offset trim done before and after the search");
  // the data samplers' vote flips between the fourth and fifth of their own offsets
  double low = 1, high = -1;
  for (int p = 1; p < lane::kPhases; p += 2) {
    low = std::min(low, -ex.offset_v[p]);
    high = std::max(high, -ex.offset_v[p]);
  }
  c.check(r.residue >= low - lane::kTrimLsb && r.residue <= high + lane::kTrimLsb,
          fmt("trim %d leaves %.2f mV at the bus (front end %.1f mV), inside the data samplers' "
              "offsets -+ one step", r.trim, 1e3 * r.residue, 1e3 * s.frontend_offset));
  if (s.kicks_to_start == 0)
    c.check(b.kicks() == 1 && !(r.status_fcal & (kRingRetried | kRingDead)),
            fmt("a running ring: the power-on kick alone, no retry (%d kicks)", b.kicks()));

  // locked: the firmware's lock check, error-free words, the integrator on the data rate's code
  b.clear_counts();
  const double t_check = b.now();
  long window_errors = -1;
  const Error check = Trainer(b.bus()).check_lock(&window_errors);
  const long spent = std::lround((b.now() - t_check) / kRefPeriod);
  c.check(check == Error::none && window_errors == 0,
          fmt("firmware's lock check: %s, %ld PRBS7 errors in 8192 bits", error_name(check),
              window_errors));
  // as many bits as 2 us carry at 12.8 Gb/s
  const long watched = std::lround(kLockedCycles * (1 / lane::kUi) / s.rate_bps);
  b.cycles(std::max(0L, watched - spent));
  double want_integ = code_for(dco, r.band, ring * (1 + 1e-6 * ppm));
  double integ = b.read(INTEG_READ) / 128.0;
  c.check(b.bits_checked() > 10000 && b.errors() == 0,
          fmt("%ld of %ld bits wrong over %.0f us after training", b.errors(), b.bits_checked(),
              1e6 * watched * kRefPeriod));
  c.check(std::fabs(integ - want_integ) <= 1,
          fmt("integrator %.2f within 1 LSB of %.2f (%g ppm)", integ, want_integ, ppm));
  c.check(b.phase_pkpk() < 0.5, fmt("phase swing %.3f UI, no slip", b.phase_pkpk()));
  c.done();
  out.push_back(c);
  return Lock{c.fails ? kNotLockedUs : lock_us, fcal_ppm, r, integ, b.phase_pkpk(), c.fails};
}

Lock lock_case(const Export& ex, const char* name, double ppm, std::vector<Case>& out,
               std::FILE* trace = nullptr) {
  Setup s;
  s.ppm = ppm;
  s.seed = 11;
  s.frontend_offset = ppm < 0 ? -0.03 : 0.02;
  return lock_case(ex, name, s, out, trace);
}

void unreachable_case(const Export& ex, std::vector<Case>& out) {
  Case c("unreachable_band");
  {
    Setup s;
    s.dco_scale = 0.6;
    Bench b(ex, s);
    b.reset();
    int codes0 = b.read(CODES), fine0 = b.read(FINE_START);
    b.write(CTRL, 1);
    double t0 = b.now();
    int st = b.wait_status(kFcalDone, 200e-6);
    c.check(b.dco().freq(31, 511) < lane::kTarget,
            fmt("ring at 0.6: band 31 fine 511 gives %.1f MHz", 1e-6 * b.dco().freq(31, 511)));
    c.check((st & kFcalDone) && (st & kFcalError), fmt("fcal ends with its error flag (0x%04x)", st));
    c.check(!(st & kFcalTimeout), "it ends on the search, before the time-out");
    c.check(b.read(CODES) == codes0 && b.read(FINE_START) == fine0,
            "no codes loaded into CODES and FINE_START");
    c.check(b.now() - t0 < 41e-6, fmt("done in %.1f us", 1e6 * (b.now() - t0)));
  }
  {
    Setup s;
    s.stop_dco_at = 3e-6;
    Bench b(ex, s);
    b.reset();
    b.write(FCAL_TIMEOUT, 64);
    b.write(CTRL, 1);
    double t0 = b.now();
    int st = b.wait_status(kFcalDone, 200e-6);
    double took = b.now() - t0;
    // a slot lasts the longer count window and 16 refclk cycles
    const int windows = b.read(FCAL_WINDOW);
    const double timeout = 64 * (std::max(windows >> 8, windows & 0xFF) + 16) * kRefPeriod;
    c.check((st & kFcalDone) && (st & kFcalError) && (st & kFcalTimeout),
            fmt("ring stopped during a count: time-out and error flag (0x%04x)", st));
    c.check(took > timeout * 0.99 && took < timeout * 1.05,
            fmt("time-out after %.2f us (register: %.2f us)", 1e6 * took, 1e6 * timeout));
  }
  c.done();
  out.push_back(c);
}

void failing_codes_case(const Export& ex, std::vector<Case>& out) {
  Setup s;
  s.seed = 5;
  s.failing_codes = {2 << 3 | 0, 2 << 3 | 1, 2 << 3 | 6, 2 << 3 | 7};
  Bench b(ex, s);
  Case c("ctle_failing_codes");
  Training r = train(b);
  c.check(r.fcal_ok && r.search_ok, fmt("training done (status 0x%04x)", r.status_search));
  check_search(c, r, b.visits());
  c.check((r.pass & 0xC3) == 0, fmt("caps 0, 1, 6, 7 (made noisy) fail: pass 0x%03x", r.pass));
  b.clear_counts();
  b.cycles(200);
  c.check(b.bits_checked() > 10000 && b.errors() == 0,
          fmt("%ld of %ld bits wrong after training", b.errors(), b.bits_checked()));
  c.done();
  out.push_back(c);
}

// a CTLE search on a line that carries no PRBS7
struct DeadSearch {
  int status_fcal = 0, status = 0, pass = 0, codes_before = 0, codes_after = 0, errors = 0;
  size_t visits = 0;
};

// fcal and the loop on the live line, then `line` changes it and the CTLE search runs
DeadSearch search_after(Bench& b, const std::function<void()>& line) {
  DeadSearch r;
  Trainer fw(b.bus());
  fw.power_up();
  if (!full_rate(b)) fw.set_rate(b.rate_bps());
  fw.calibrate();
  r.status_fcal = fw.last_status();
  fw.release_loop();
  line();
  r.codes_before = b.read(CODES);
  b.watch_visits(true, 0);
  fw.search_ctle();
  r.status = fw.last_status();
  b.watch_visits(false, 0);
  r.visits = b.visits().size();
  r.pass = b.read(CTLE_PASS);
  r.codes_after = b.read(CODES);
  r.errors = b.read(ERRORS);
  return r;
}

// every code fails: the error flag, no pass bit, the code in use at the start kept
void check_dead_search(Case& c, const DeadSearch& r) {
  c.check((r.status_fcal & (kFcalDone | kFcalError)) == kFcalDone,
          fmt("fcal done on the live line (status 0x%04x)", r.status_fcal));
  c.check((r.status & kSearchDone) && (r.status & kSearchError),
          fmt("CTLE search ends with its error flag (status 0x%04x)", r.status));
  c.check(r.pass == 0, fmt("no code passed (CTLE_PASS 0x%03x)", r.pass));
  c.check(r.visits == 9, fmt("the pins took %zu codes: caps 0..7 at res 2, then the code in use "
                             "at the start (9 expected)", r.visits));
  c.check(r.codes_after == r.codes_before,
          fmt("CODES 0x%04x kept (0x%04x before)", r.codes_after, r.codes_before));
}

// the host's transmitter held at one level from the search's start, at 12.8 Gb/s or a line
void idle_line_case(const Export& ex, uint8_t level, std::vector<Case>& out,
                    const Line* line = nullptr) {
  Setup s = line ? at_line(*line) : Setup();
  s.seed = 7;
  Bench b(ex, s);
  const std::string name = level ? "idle_line_ones_in_search" : "idle_line_zeros_in_search";
  Case c(line ? std::string(line->tag) + "_" + name : name);
  const DeadSearch r = search_after(b, [&b, level] { b.hold_line(level); });
  check_dead_search(c, r);
  c.check(r.status & kWindowQuiet, "the last window short of transitions (STATUS bit 13)");
  c.check(r.errors == 16 * 512, fmt("ERRORS %d: every bit of the window's 8192", r.errors));

  // the link check after the search
  b.write(CTRL, 2 | 8);
  b.cycles(4);
  const int st = b.wait_status(kWindowDone, 20e-6);
  const int errors = b.read(ERRORS);
  c.check((st & kWindowDone) && (st & kWindowQuiet) && errors == 16 * 512,
          fmt("a PRBS window on the idle line reads %d errors, short of transitions (status "
              "0x%04x)", errors, st));
  c.done();
  out.push_back(c);
}

// one data sampler that decides 0 on every sample, from reset on
void stuck_sampler_case(const Export& ex, std::vector<Case>& out) {
  Setup s;
  s.seed = 9;
  s.stuck_data = 3;
  Bench b(ex, s);
  Case c("data_sampler_d3_stuck_at_0");
  const DeadSearch r = search_after(b, [] {});
  check_dead_search(c, r);
  c.check(!(r.status & kWindowQuiet) && r.errors > 0,
          fmt("the last window has its transitions and %d errors (status 0x%04x)", r.errors,
              r.status));
  c.done();
  out.push_back(c);
}

// D<0>, a centre sampler at every m, decides 0 on every sample from reset on: a kept bit in
// every 8 / m of a ck0 word is wrong half the time. The training must fail with the loop held
// and the checker must count errors. At m = 8 D<0> is the only sampler kept, so the trim's
// vote never flips and the kept bits carry no transition.
void stuck_centre_case(const Export& ex, const Line& line, std::vector<Case>& out) {
  Setup s = at_line(line);
  s.seed = 9;
  s.stuck_data = 0;
  Bench b(ex, s);
  Case c(std::string(line.tag) + "_data_sampler_d0_stuck_at_0");
  const Result r = Trainer(b.bus()).train(line.bps);
  const bool only = line.m == 8;
  const Error want = only ? Error::trim_at_limit : Error::search_no_code;
  const Step step = only ? Step::trim : Step::search;
  c.check(r.error == want && r.step == step,
          fmt("training fails: %s at %s (%s at %s expected, status 0x%04x)", error_name(r.error),
              step_name(r.step), error_name(want), step_name(step), r.status));
  c.check(r.fcal_fine >= 0 && r.codes.band == nearer_band(b.dco(), b.ring_hz()),
          fmt("fcal done first: band %d, fine %d", r.codes.band, r.fcal_fine));
  const int ctrl = b.read(CTRL), status = b.read(STATUS);
  c.check((ctrl & (kLoopRun | kTrimBusy)) == 0 &&
              !(status & (kFcalBusy | kSearchBusy | kWindowBusy)),
          fmt("loop held, nothing busy: CTRL 0x%04x, STATUS 0x%04x", ctrl, status));
  c.check(r.codes.ctle == 16 && b.ctle() == 16 && r.codes.ctle_pass == 0,
          fmt("CTLE code %d kept at the pins (%d), no code passed (0x%03x)", r.codes.ctle,
              b.ctle(), r.codes.ctle_pass));

  // the checker on the running loop
  b.clear_counts();
  b.write(CTRL, kLoopRun | kWindowStart);
  b.cycles(4);
  const int st = b.wait_status(kWindowDone, 200e-6);
  const int errors = b.read(ERRORS);
  const bool quiet = st & kWindowQuiet;
  c.check((st & kWindowDone) && errors > 0 && quiet == only,
          fmt("a PRBS window reads %d errors, %s (status 0x%04x)", errors,
              quiet ? "short of transitions" : "with its transitions", st));
  c.check(b.errors() > 0, fmt("the bench's own count: %ld of %ld centre samples wrong",
                              b.errors(), b.bits_checked()));
  b.write(CTRL, 0);
  c.done();
  out.push_back(c);
}

// the training at each line at 0 and +-100 ppm, as the 12.8 Gb/s lock cases
struct LineLock {
  const Line* line;
  Lock nominal, plus, minus;
};

LineLock line_lock_cases(const Export& ex, const Line& line, std::vector<Case>& out) {
  LineLock r{&line, {}, {}, {}};
  for (const double ppm : {0.0, 100.0, -100.0}) {
    Setup s = at_line(line);
    s.ppm = ppm;
    s.seed = 11;
    s.frontend_offset = ppm < 0 ? -0.03 : 0.02;
    const std::string name = std::string(line.tag) + "_" +
                             (ppm == 0 ? "nominal" : ppm > 0 ? "plus_100_ppm" : "minus_100_ppm");
    const Lock lock = lock_case(ex, name.c_str(), s, out);
    (ppm == 0 ? r.nominal : ppm > 0 ? r.plus : r.minus) = lock;
  }
  return r;
}

// fcal, then the CTLE code that the nominal training found, written as the firmware would
int fcal_then_code(Bench& b, int ctle) {
  Trainer fw(b.bus());
  fw.power_up();
  fw.calibrate();
  fw.set_codes(b.read(CODES) >> 8 & 31, ctle);
  return fw.last_status();
}

void gear_case(const Export& ex, int ctle, std::vector<Case>& out, double* swing_ui) {
  Setup s;
  s.seed = 3;
  Bench b(ex, s);
  Case c("gear_and_tracking");
  int st = fcal_then_code(b, ctle);
  c.check((st & (kFcalDone | kFcalError)) == kFcalDone, fmt("fcal done, CTLE code %d", ctle));
  b.record_fine(true);
  b.write(CTRL, 2);
  b.cycles(30);
  const std::vector<int> log = b.fine_log();
  b.record_fine(false);
  int first = -1, last = -1, big_after = 0;
  for (size_t k = 1; k < log.size(); ++k) {
    int step = std::abs(log[k] - log[k - 1]);
    if (step >= 6) {
      if (first < 0) first = k;
      last = k;
    }
  }
  for (size_t k = last + 1; last >= 0 && k < log.size(); ++k)
    big_after += std::abs(log[k] - log[k - 1]) > 5;
  c.check(first >= 0, "acquisition steps of Kp_acq (8) seen after release");
  const int gear = b.read(GEAR);
  c.check(first >= 0 && last - first <= 2 * (gear + 1),
          fmt("they end within the gear's %d updates and the step into tracking (%d ck0 "
              "cycles from first to last, %d at most)", gear, last - first, 2 * (gear + 1)));
  c.check(last >= 0 && big_after == 0,
          fmt("after the gear every step is Kp (2) or less: %d larger", big_after));
  b.clear_counts();
  b.cycles(400);
  const int band = b.band();
  double limit = 2 * (2 * kLoopLatency + 1) * 2 * lsb_ui(b.dco(), band);
  *swing_ui = b.phase_pkpk();
  c.check(*swing_ui <= limit,
          fmt("tracking swing %.3f UIpp over 4 us, limit %.3f (twice (2L+1) Kp LSB)",
              *swing_ui, limit));
  c.check(b.errors() == 0, fmt("%ld of %ld bits wrong in tracking", b.errors(), b.bits_checked()));
  c.done();
  out.push_back(c);
}

// bands rising a uniform relative step of step_lsb apart, band k at mid fine target_lsb below
// 1.6 GHz
std::vector<double> stepped_bands(const Dco& dco, int k, double step_lsb, double target_lsb) {
  std::vector<double> f(lane::kBands);
  double fk = lane::kTarget / (1 + dco.slope_rel * target_lsb);
  for (int b = 0; b < lane::kBands; ++b)
    f[b] = fk * std::pow(1 + dco.slope_rel * step_lsb, b - k);
  return f;
}

struct FcalResult {
  int status, band, fine, rebands;
};

FcalResult fcal_only(const Export& ex, const Setup& s) {
  Bench b(ex, s);
  Trainer fw(b.bus());
  fw.power_up();
  fw.calibrate();
  FcalResult r;
  r.status = fw.last_status();
  r.band = b.read(CODES) >> 8 & 31;
  r.fine = b.read(FINE_START);
  r.rebands = r.status >> 10 & 3;
  return r;
}

void boundary_case(const Export& ex, std::vector<Case>& out) {
  Case c("target_past_band_boundary");
  Dco dco(ex);
  const int k = ex.fit_band;
  Setup s;
  s.band_hz.assign(dco.band_hz.begin(), dco.band_hz.end());
  double scale = (lane::kTarget + dco.lsb_hz(k)) / dco.band_hz[k];
  for (double& f : s.band_hz) f *= scale;
  FcalResult r = fcal_only(ex, s);
  c.check((r.status & (kFcalDone | kFcalError)) == kFcalDone,
          fmt("band %d at mid fine 1 LSB above 1.6 GHz: fcal done (0x%04x)", k, r.status));
  c.check(r.band == k, fmt("the nearer band %d kept, not the one-sided %d", r.band, k - 1));
  c.check(std::abs(r.fine - (lane::kFineMid - 1)) <= 2,
          fmt("fine %d within 2 LSB of %d", r.fine, lane::kFineMid - 1));
  c.check(r.rebands == 0, "no re-banding");
  c.done();
  out.push_back(c);
}

// 1.6 GHz 20 LSB above or below the mid-fine frequency of the slowest band (0) or the fastest
// (31)
void range_ends_case(const Export& ex, std::vector<Case>& out) {
  Case c("target_at_range_ends");
  Dco dco(ex);
  for (int band : {0, 31}) {
    for (int above : {20, -20}) {
      Setup s;
      s.dco_scale = lane::kTarget / (dco.band_hz[band] * (1 + dco.slope_rel * above));
      FcalResult r = fcal_only(ex, s);
      int want = lane::kFineMid + above;
      c.check((r.status & (kFcalDone | kFcalError)) == kFcalDone && r.band == band &&
                  std::abs(r.fine - want) <= 2,
              fmt("1.6 GHz %d LSB from band %d's mid: band %d fine %d (status 0x%04x)", above,
                  band, r.band, r.fine, r.status));
    }
  }
  c.done();
  out.push_back(c);
}

void band_step_case(const Export& ex, std::vector<Case>& out) {
  Case c("band_step_280_target_132");
  Dco dco(ex);
  const int k = 12;
  Setup s;
  s.band_hz = stepped_bands(dco, k, 280, 132);
  FcalResult r = fcal_only(ex, s);
  c.check((r.status & (kFcalDone | kFcalError)) == kFcalDone,
          fmt("step 280 LSB, target 132 above band %d's mid: fcal done (0x%04x)", k, r.status));
  c.check(r.band == k && std::abs(r.fine - 388) <= 2,
          fmt("band %d, fine %d (388 expected), kept though outside 128..383", r.band, r.fine));
  c.check(r.rebands == 0, fmt("no re-banding (%d)", r.rebands));

  // a step wider than the fine range: never back to the band just left
  s.band_hz = stepped_bands(dco, k, 600, 280);
  r = fcal_only(ex, s);
  c.check((r.status & kFcalDone) && (r.status & kFcalError) && !(r.status & kFcalTimeout),
          fmt("step 600 LSB, target 280 above band %d: error flag, no time-out (0x%04x)", k,
              r.status));
  c.check(r.rebands == 1, fmt("one re-banding, none back (%d)", r.rebands));
  c.done();
  out.push_back(c);
}

void pull_in_case(const Export& ex, int ctle, double shift, std::vector<Case>& out) {
  Setup s;
  s.seed = 17;
  Bench b(ex, s);
  Case c(shift > 0 ? "lane_dco_4_lsb_slower_than_model" : "lane_dco_4_lsb_faster_than_model");
  int st = fcal_then_code(b, ctle);
  c.check((st & (kFcalDone | kFcalError)) == kFcalDone,
          fmt("fcal done on the model's ring, CTLE code %d", ctle));
  int fine0 = b.read(FINE_START);
  b.dco().fine_shift = shift;
  int band = b.read(CODES) >> 8 & 31;
  double want = code_for(b.dco(), band, lane::kTarget);
  b.write(CTRL, 2);
  b.cycles(5);                                  // the gear's 32 updates and settling (50 ns)
  b.clear_counts();
  b.cycles(200);
  c.check(b.phase_pkpk() < 0.5,
          fmt("phase swing %.3f UIpp from 50 ns to 2 us after release: no slip", b.phase_pkpk()));
  double integ = b.read(INTEG_READ) / 128.0;
  c.check(std::fabs(integ - want) <= 1,
          fmt("integrator %.2f within 1 LSB of the lane's %.2f (start %d)", integ, want, fine0));
  c.check(b.bits_checked() > 10000 && b.errors() == 0,
          fmt("%ld of %ld bits wrong after 2 us", b.errors(), b.bits_checked()));
  c.done();
  out.push_back(c);
}

// the ring starts only after the logic's second kick, the one of fcal's retry
double second_kick_case(const Export& ex, std::vector<Case>& out) {
  Setup s;
  s.seed = 13;
  s.kicks_to_start = 2;
  const Extra extra = [](Case& c, Bench& b, const Training& r) {
    c.check(b.kicks() == 2, fmt("the logic kicked the ring %d times, 2 expected", b.kicks()));
    c.check((r.status_fcal & kRingRetried) && !(r.status_fcal & kRingDead),
            fmt("STATUS shows the retry and no dead ring (0x%04x)", r.status_fcal));
  };
  return lock_case(ex, "ring_starts_after_second_kick", s, out, nullptr, extra).lock_us;
}

// a ring that never starts: fcal's error after its retry (the case expects the error)
double dead_ring_case(const Export& ex, std::vector<Case>& out) {
  Setup s;
  s.kicks_to_start = -1;
  Bench b(ex, s);
  Case c("ring_never_starts");
  b.reset();
  const int codes0 = b.read(CODES), fine0 = b.read(FINE_START);
  b.write(CTRL, 1);
  const double t0 = b.now();
  const int st = b.wait_status(kFcalDone, 200e-6);
  const double took_us = 1e6 * (b.now() - t0);
  c.check((st & kFcalDone) && (st & kFcalError) && (st & kRingDead),
          fmt("fcal ends with its error flag and the dead-ring bit (0x%04x)", st));
  c.check((st & kRingRetried) && b.kicks() == 2,
          fmt("after one retry: %d kicks, 2 expected", b.kicks()));
  c.check(!(st & kFcalTimeout) && !(st & kFcalBusy), "before the time-out, fcal idle");
  c.check(b.read(CODES) == codes0 && b.read(FINE_START) == fine0,
          "no codes loaded into CODES and FINE_START");
  c.check(took_us < 2, fmt("error %.2f us after the start, within 2 us", took_us));
  c.done();
  out.push_back(c);
  return took_us;
}

// the die's temperature ramped across 0..85 C after lock, the ring's frequency following by
// the measured drift at a fixed code
struct Ramp {
  double fine_start = 0, fine_end = 0;
  long checker_errors = 0, windows = 0;
};

Ramp temperature_case(const Export& ex, double drift_pct, double from, double to,
                      std::vector<Case>& out) {
  Setup s;
  s.seed = 19;
  Bench b(ex, s);
  Case c(fmt("temperature_%g_to_%g_c_after_lock", from, to));
  Ramp ramp;
  Training r = train(b);
  c.check(r.fcal_ok && r.search_ok,
          fmt("training done at %g C (status 0x%04x)", from, r.status_search));
  b.cycles(200);
  ramp.fine_start = b.read(INTEG_READ) / 128.0;
  const double coeff = 0.01 * drift_pct / kTempSpan;
  b.clear_counts();
  b.temperature_ramp(coeff, from, to, kRampLength);
  const double end = b.now() + kRampLength + 2e-6;
  bool quiet = false, lost = false;
  while (b.now() < end && !lost) {
    b.write(CTRL, 2 | 8);
    b.cycles(4);
    const int st = b.wait_status(kWindowDone, 20e-6);
    lost = !(st & kWindowDone);
    quiet = quiet || (st & kWindowQuiet);
    ramp.checker_errors += b.read(ERRORS);
    ++ramp.windows;
  }
  ramp.fine_end = b.read(INTEG_READ) / 128.0;
  const double want = code_for(b.dco(), r.band, lane::kTarget / b.drift());
  c.check(!lost && !quiet && ramp.windows >= 50 && ramp.checker_errors == 0,
          fmt("PRBS7 checker: %ld errors in %ld windows over the ramp", ramp.checker_errors,
              ramp.windows));
  c.check(b.bits_checked() > 100000 && b.errors() == 0,
          fmt("%ld of %ld bits wrong over the ramp", b.errors(), b.bits_checked()));
  c.check(b.phase_pkpk() < 0.5, fmt("phase swing %.3f UI, no slip", b.phase_pkpk()));
  c.check(std::fabs(ramp.fine_end - want) <= 1,
          fmt("integrator %.2f at %g C within 1 LSB of the ring's %.2f (%.2f at %g C)",
              ramp.fine_end, to, want, ramp.fine_start, from));
  c.check(ramp.fine_end > 0 && ramp.fine_end < lane::kFine - 1, "fine clear of both clamps");
  c.done();
  out.push_back(c);
  return ramp;
}

// ck0 cycles from the start of a DCO period whose words say UP to the edge at which fine first
// moves, with the loop held still by words without transitions before it (a figure, no case)
long loop_latency(const Export& ex, long ahead) {
  Setup s;
  Bench b(ex, s);
  b.reset();
  b.quiet_words();
  b.write(CTRL, 2);
  b.cycles(4);
  // the next ck0 edge starts period `ahead` periods before the forced one and is log entry 0
  b.record_fine(true);
  b.force_up_after(ahead);
  b.cycles(2);
  const std::vector<int>& log = b.fine_log();
  for (size_t k = 1; k < log.size(); ++k)
    if (log[k] != log[0]) return static_cast<long>(k) - ahead;
  return -1;
}

// the pipeline's two latencies, one for each word of a pair
void latency_case(long latency_a, long latency_b, std::vector<Case>& out) {
  Case c("loop_latency");
  const long shorter = std::min(latency_a, latency_b), longer = std::max(latency_a, latency_b);
  c.check(longer == kLoopCycles,
          fmt("older word of a pair: %ld ck0 cycles to fine, %d expected", longer, kLoopCycles));
  c.check(shorter == kLoopCycles - 1,
          fmt("newer word of a pair: %ld ck0 cycles to fine, %d expected", shorter,
              kLoopCycles - 1));
  c.done();
  out.push_back(c);
}

int run_all(const Export& ex, double drift_pct) {
  std::vector<Case> cases;
  const Lock nominal = lock_case(ex, "nominal", 0, cases);
  const int ctle = nominal.training.ctle;
  double lock_nominal = nominal.lock_us;
  double lock_plus = lock_case(ex, "plus_100_ppm", 100, cases).lock_us;
  double lock_minus = lock_case(ex, "minus_100_ppm", -100, cases).lock_us;
  unreachable_case(ex, cases);
  failing_codes_case(ex, cases);
  idle_line_case(ex, 0, cases);
  idle_line_case(ex, 1, cases);
  stuck_sampler_case(ex, cases);
  double swing = 0;
  gear_case(ex, ctle, cases, &swing);
  boundary_case(ex, cases);
  range_ends_case(ex, cases);
  band_step_case(ex, cases);
  pull_in_case(ex, ctle, 4, cases);
  pull_in_case(ex, ctle, -4, cases);
  long latency_a = loop_latency(ex, 10), latency_b = loop_latency(ex, 11);
  latency_case(latency_a, latency_b, cases);
  const double lock_second_kick = second_kick_case(ex, cases);
  const double dead_us = dead_ring_case(ex, cases);
  const Ramp heating = temperature_case(ex, drift_pct, 0, kTempSpan, cases);
  const Ramp cooling = temperature_case(ex, drift_pct, kTempSpan, 0, cases);
  std::vector<LineLock> lines;
  for (const Line& line : kLines) {
    lines.push_back(line_lock_cases(ex, line, cases));
    if (line.m > 1) {
      idle_line_case(ex, line.m == 4, cases, &line);
      stuck_centre_case(ex, line, cases);
    }
  }
  int failures = 0, checks = 0;
  for (const Case& c : cases) {
    failures += c.fails;
    checks += c.checks;
  }
  std::printf("checks = %d\n", checks);
  std::printf("failures = %d\n", failures);
  std::printf("cases = %zu\n", cases.size());
  std::printf("lock_us_nominal = %.2f\n", lock_nominal);
  std::printf("lock_us_plus_100_ppm = %.2f\n", lock_plus);
  std::printf("lock_us_minus_100_ppm = %.2f\n", lock_minus);
  std::printf("tracking_swing_ui = %.4f\n", swing);
  std::printf("trim_code_nominal = %d\n", nominal.training.trim);
  std::printf("trim_residue_mv_nominal = %.3f\n", 1e3 * nominal.training.residue);
  std::printf("loop_latency_cycles_min = %ld\n", std::min(latency_a, latency_b));
  std::printf("loop_latency_cycles_max = %ld\n", std::max(latency_a, latency_b));
  std::printf("fcal_us_nominal = %.2f\n",
              1e6 * (nominal.training.t_fcal - nominal.training.t_release));
  std::printf("lock_us_second_kick = %.2f\n", lock_second_kick);
  std::printf("dead_ring_error_us = %.2f\n", dead_us);
  std::printf("temp_drift_pct = %.2f\n", drift_pct);
  std::printf("temp_ramp_us = %.1f\n", 1e6 * kRampLength);
  std::printf("temp_heating_fine_start = %.2f\n", heating.fine_start);
  std::printf("temp_heating_fine_end = %.2f\n", heating.fine_end);
  std::printf("temp_cooling_fine_start = %.2f\n", cooling.fine_start);
  std::printf("temp_cooling_fine_end = %.2f\n", cooling.fine_end);
  std::printf("temp_checker_errors = %ld\n", heating.checker_errors + cooling.checker_errors);
  std::printf("temp_checker_windows = %ld\n", heating.windows + cooling.windows);
  for (const LineLock& l : lines) {
    const char* tag = l.line->tag;
    std::printf("lock_us_%s = %.2f\n", tag, l.nominal.lock_us);
    std::printf("lock_us_%s_plus_100_ppm = %.2f\n", tag, l.plus.lock_us);
    std::printf("lock_us_%s_minus_100_ppm = %.2f\n", tag, l.minus.lock_us);
    std::printf("fcal_ppm_%s = %.0f\n", tag, l.nominal.fcal_ppm);
    std::printf("fcal_ppm_%s_plus_100_ppm = %.0f\n", tag, l.plus.fcal_ppm);
    std::printf("fcal_ppm_%s_minus_100_ppm = %.0f\n", tag, l.minus.fcal_ppm);
  }
  std::printf("harness end\n");
  return 0;
}

// the training at 0, +100 and -100 ppm, the nominal run's codes, and the loop's figures that the
// model's budgets take
int run_training(const Export& ex, std::FILE* trace, const Line* line) {
  std::vector<Case> cases;
  auto at = [&](const char* name, double ppm, std::FILE* to) {
    if (!line) return lock_case(ex, name, ppm, cases, to);
    Setup s = at_line(*line);
    s.ppm = ppm;
    s.seed = 11;
    s.frontend_offset = ppm < 0 ? -0.03 : 0.02;
    return lock_case(ex, name, s, cases, to);
  };
  const Lock nominal = at("nominal", 0, trace);
  const Lock plus = at("plus_100_ppm", 100, nullptr);
  const Lock minus = at("minus_100_ppm", -100, nullptr);
  long latency_a = loop_latency(ex, 10), latency_b = loop_latency(ex, 11);
  if (line) std::printf("line_rate_gbps = %.6g\nline_m = %d\n", 1e-9 * line->bps, line->m);
  std::printf("lock_us = %.2f\n", std::max({nominal.lock_us, plus.lock_us, minus.lock_us}));
  std::printf("lock_us_nominal = %.2f\n", nominal.lock_us);
  std::printf("lock_us_plus_100_ppm = %.2f\n", plus.lock_us);
  std::printf("lock_us_minus_100_ppm = %.2f\n", minus.lock_us);
  std::printf("train_failures = %d\n", nominal.fails + plus.fails + minus.fails);
  std::printf("band = %d\n", nominal.training.band);
  std::printf("fine_start = %d\n", nominal.training.fine_start);
  std::printf("ctle_code = %d\n", nominal.training.ctle);
  std::printf("trim_code = %d\n", nominal.training.trim);
  std::printf("trim_residue_mv = %.3f\n", 1e3 * nominal.training.residue);
  std::printf("fine_locked = %.4f\n", nominal.integ);
  std::printf("tracking_swing_ui = %.4f\n", nominal.swing_ui);
  std::printf("loop_latency_cycles_max = %ld\n", std::max(latency_a, latency_b));
  std::printf("harness end\n");
  return 0;
}

}  // namespace

int run_firmware_tests(const std::vector<std::string>& exports, const char* trace_path);

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  if (argc >= 3 && std::strcmp(argv[1], "--firmware") == 0) {
    std::vector<std::string> exports;
    const char* trace = nullptr;
    for (int k = 2; k < argc; ++k) {
      if (std::strcmp(argv[k], "--trace") == 0 && k + 1 < argc)
        trace = argv[++k];
      else
        exports.push_back(argv[k]);
    }
    if (!exports.empty()) return run_firmware_tests(exports, trace);
  }
  if (argc == 2 && std::strcmp(argv[1], "--self-test") == 0) {
    int fails = lane::self_test();
    std::printf("self_test_failures = %d\n", fails);
    return fails ? 1 : 0;
  }
  // --train FILE [--rate TAG] [--trace OUT]: a rate of kLines, or 12.8 Gb/s
  const Line* line = nullptr;
  if (argc >= 5 && std::strcmp(argv[1], "--train") == 0 && std::strcmp(argv[3], "--rate") == 0) {
    for (const Line& l : kLines)
      if (std::strcmp(argv[4], l.tag) == 0) line = &l;
    if (!line) {
      std::fprintf(stderr, "logic_harness: --rate '%s' is none of", argv[4]);
      for (const Line& l : kLines) std::fprintf(stderr, " %s", l.tag);
      std::fprintf(stderr, "\n");
      return 2;
    }
    for (int k = 3; k + 2 < argc; ++k) argv[k] = argv[k + 2];
    argc -= 2;
  }
  const bool training = argc >= 3 && std::strcmp(argv[1], "--train") == 0;
  const bool traced = training && argc == 5 && std::strcmp(argv[3], "--trace") == 0;
  const bool drift_given = argc == 5 && std::strcmp(argv[1], "--export") == 0 &&
                           std::strcmp(argv[3], "--drift-pct") == 0;
  double drift_pct = 4.0;       // tt ring at a fixed code over 0..85 C
  if (drift_given) {
    char* rest = nullptr;
    drift_pct = std::strtod(argv[4], &rest);
    if (rest == argv[4] || *rest != '\0' || !std::isfinite(drift_pct)) {
      std::fprintf(stderr, "logic_harness: --drift-pct '%s' is not a number\n", argv[4]);
      return 2;
    }
  }
  if (!((argc == 3 && (!std::strcmp(argv[1], "--export") || !std::strcmp(argv[1], "--check") ||
                       training)) ||
        traced || drift_given)) {
    std::fprintf(stderr, "usage: logic_harness --export FILE [--drift-pct PCT] | --train FILE "
                         "[--rate TAG] [--trace OUT] | --check FILE | --self-test | --firmware EXPORT... "
                         "[--trace OUT]\n");
    return 2;
  }
  Export ex;
  try {
    ex = lane::read_export(argv[2]);
  } catch (const lane::ExportError& err) {
    std::fprintf(stderr, "logic_harness: %s\n", err.what());
    return 1;
  }
  if (std::strcmp(argv[1], "--check") == 0) {
    Dco dco(ex);
    for (int band : {0, ex.fit_band, 31})
      for (int fine : {0, lane::kFineMid, lane::kFine - 1})
        std::printf("dco %d %d %.6e\n", band, fine, dco.freq(band, fine));
    std::printf("corner %s\n", ex.corner.c_str());
    return 0;
  }
  if (training) {
    std::FILE* trace = nullptr;
    if (traced && !(trace = std::fopen(argv[4], "w"))) {
      std::fprintf(stderr, "logic_harness: cannot write %s\n", argv[4]);
      return 1;
    }
    if (trace)
      std::fprintf(trace, "# time_us band fine ctle errors, one line an update (nominal training)\n");
    int rc = run_training(ex, trace, line);
    if (trace && std::fclose(trace) != 0) {
      std::fprintf(stderr, "logic_harness: writing %s failed\n", argv[4]);
      return 1;
    }
    return rc;
  }
  return run_all(ex, drift_pct);
}
