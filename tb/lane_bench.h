// The lane model around the verilated logic: lw_digital's clocks, the ring, the samplers on the
// export's pulses and the detector's words, with the register port and the power-on reset.
#pragma once

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <deque>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vlw_digital.h"
#include "lane_model.h"
#include "lw_train.h"

namespace lane {

constexpr double kRefPeriod = 1 / lane::kRefclk;
constexpr double kJitter = 1e-12;            // s rms, white, on every sample (input jitter)
constexpr double kNoiseFailing = 0.5;        // rms on the samples of a code made to fail, in
                                             // units of its pulse's peak
constexpr int kLatency = 3;                  // ck0 edges from a period's start to lw_tdet's word
constexpr double kTrimLsb = 1.43e-3;         // V at the sampler bus a trim code (lw_offset_dac)
constexpr double kShortResidue = 0.74;       // share of the line's signal left with the CTLE's
                                             // inputs shorted (lw_in_short, 2 x 50 ohm source)
constexpr double kRingStart = 15e-9;         // s from the kick's fall to the ring's first edge,
                                             // the slowest power-up start measured (ss)

struct Setup {
  double rate_bps = 1 / lane::kUi;           // the host's line rate at 0 ppm
  int m = 1;                                 // samplers a bit: 1, 2, 4 or 8
  double ppm = 0;                            // data rate against refclk
  double dco_scale = 1;                      // whole ring against the export
  std::vector<double> band_hz;               // replaces the export's bands when not empty
  std::set<int> failing_codes;               // CTLE codes whose samples get kNoiseFailing
  double stop_dco_at = -1;                   // s: the ring stops here (never when negative)
  int stuck_data = -1;                       // D<i> decides 0 on every sample (none when < 0)
  int kicks_to_start = 0;                    // kicks the ring needs before it runs (never if < 0)
  double frontend_offset = 0;                // V at the sampler bus, the CTLE's and buffer's
  bool ignores_idle = false;                 // the host keeps sending when asked to idle
  unsigned seed = 1;
};

// one visit of a CTLE code during the search, with the bench's own error count after relock
struct Visit {
  int code;
  double since;
  long bits = 0, errors = 0;
};

class Bench {
 public:
  Bench(const Export& e, const Setup& s)
      : source_(e), ex_(e), dco_(e), setup_(s), rng_(s.seed), top_(new Vlw_digital) {
    if (!s.band_hz.empty())
      for (int b = 0; b < lane::kBands; ++b) dco_.band_hz[b] = s.band_hz[b];
    dco_.scale = s.dco_scale;
    set_line(s.rate_bps, s.m);
    double spacing_total = 0;
    for (int p = 0; p < lane::kPhases; ++p) {
      phase_at_[p] = spacing_total;
      spacing_total += e.spacing_s[p];
    }
    for (double& x : phase_at_) x /= spacing_total;
    std::uniform_real_distribution<double> start(0, 625e-12);
    next_rise_ = start(rng_);
    ring_on_ = s.kicks_to_start == 0;
    top_->ck0 = 0;
    top_->refclk = 0;
    top_->rst = 1;
    top_->d = top_->up = top_->dn = 0;
    top_->reg_we = 0;
    top_->eval();
  }

  Dco& dco() { return dco_; }
  double rate_bps() const { return setup_.rate_bps; }
  int m() const { return setup_.m; }
  // the ring frequency at which the host's rate is sampled m times a bit, at 0 ppm
  double ring_hz() const {
    return setup_.rate_bps == 1 / lane::kUi ? lane::kTarget : setup_.rate_bps * setup_.m / 8;
  }
  // the host switches to another line rate now, at the same ppm; the logic's RATE is the
  // firmware's to set
  void change_rate(double rate_bps, int m) { set_line(rate_bps, m); }
  double now() const { return t_; }
  int kicks() const { return kicks_; }
  bool ring_on() const { return ring_on_; }

  // the whole ring's frequency times 1 + c (T - t_train) while T ramps linearly from t_from to
  // t_to over `length` s, starting now
  void temperature_ramp(double c, double t_from, double t_to, double length) {
    ramp_c_ = c;
    ramp_from_ = t_from;
    ramp_to_ = t_to;
    ramp_start_ = t_;
    ramp_length_ = length;
  }
  double temperature() const {
    if (ramp_length_ <= 0) return ramp_from_;
    double x = std::min(1.0, std::max(0.0, (t_ - ramp_start_) / ramp_length_));
    return ramp_from_ + x * (ramp_to_ - ramp_from_);
  }
  double drift() const { return 1 + ramp_c_ * (temperature() - ramp_from_); }

  // one refclk period: the rising edge takes the bus, then the falling edge
  void ref_cycle() { run_until(next_ref_ + kRefPeriod / 2); }

  void cycles(long n) {
    for (long k = 0; k < n; ++k) ref_cycle();
  }

  void write(int addr, int data) {
    top_->reg_addr = addr;
    top_->reg_wdata = data;
    top_->reg_we = 1;
    ref_cycle();
    top_->reg_we = 0;
    top_->eval();
  }

  int read(int addr) {
    top_->reg_addr = addr;
    top_->eval();
    return top_->reg_rdata;
  }

  // the power-on reset, then the start-up sequence's kick and the ck0 domains' release
  void reset() {
    top_->rst = 1;
    cycles(8);
    top_->rst = 0;
    top_->eval();
    cycles(16);
  }

  // the firmware's view of this bench: register port, refclk cycles, power-on reset
  lewvane::Bus bus() {
    return lewvane::Bus{[this](unsigned addr) { return static_cast<uint16_t>(read(addr)); },
                        [this](unsigned addr, uint16_t data) { write(addr, data); },
                        [this](unsigned n) { cycles(n); }, [this] { reset(); },
                        [this](bool on) { idle_ = on && !setup_.ignores_idle; }};
  }

  // polls STATUS until (status & mask) or the limit; returns the status
  int wait_status(int mask, double limit_s) {
    double end = t_ + limit_s;
    int s = read(lewvane::STATUS);
    while (!(s & mask) && t_ < end) {
      ref_cycle();
      s = read(lewvane::STATUS);
    }
    return s;
  }

  // counts of the bench's own data-sampler decisions against the bits sent
  void clear_counts() {
    bits_checked_ = errors_ = 0;
    phase_min_ = 1e9;
    phase_max_ = -1e9;
  }
  long bits_checked() const { return bits_checked_; }
  long errors() const { return errors_; }
  double phase_pkpk() const { return phase_max_ - phase_min_; }
  double phase_now() const { return phase_; }
  const std::vector<Visit>& visits() const { return visits_; }
  void watch_visits(bool on, double relock_s) {
    watch_ = on;
    relock_s_ = relock_s;
    if (on) visits_.clear();
  }
  // fine at every ck0 edge while recording
  void record_fine(bool on) {
    recording_ = on;
    fine_log_.clear();
  }
  const std::vector<int>& fine_log() const { return fine_log_; }
  // time, band, fine, CTLE code and the data samplers' wrong decisions since the line before,
  // at every update (every second ck0 edge), into `out` while set
  void trace_to(std::FILE* out) {
    trace_ = out;
    trace_errors_ = 0;
  }
  // the samples of CTLE code `code` get noise from now on, as a failing code's do
  void make_noisy(int code) { setup_.failing_codes.insert(code); }
  // the ring stops at time t (s)
  void stop_ring_at(double t) { setup_.stop_dco_at = t; }
  // words without a transition from now on, then all UP from `ahead` periods later
  void quiet_words() { quiet_ = true; }
  void force_up_after(long ahead) { force_from_ = period_ + ahead; }
  // the transmitter sends `level` on every bit from now on
  void hold_line(uint8_t level) {
    const size_t from = static_cast<size_t>(t_ / ui_data_);
    for (size_t k = from; k < bits_.size(); ++k) bits_[k] = level;
  }
  int fine() const { return top_->fine; }
  // the trim DAC's code at the pins, signed
  int trim() const { return static_cast<int>(top_->trim_p) - static_cast<int>(top_->trim_n); }
  // the offset left at the sampler bus with the trim at the pins (V)
  double trimmed_offset() const { return setup_.frontend_offset + trim() * kTrimLsb; }
  bool shorted() const { return top_->in_short; }
  int band() const { return top_->band; }
  int ctle() const { return top_->ctle; }

 private:
  void run_until(double t_end) {
    for (;;) {
      double ck = std::min(dco_running() ? next_rise_ : 1e9, next_fall_);
      double rf = next_ref_;
      if (std::min(ck, rf) > t_end) break;
      if (rf <= ck) {
        t_ = rf;
        ref_level_ = !ref_level_;
        top_->refclk = ref_level_;
        top_->eval();
        next_ref_ += kRefPeriod / 2;
        watch_kick();
      } else if (next_fall_ <= next_rise_) {
        t_ = next_fall_;
        top_->ck0 = 0;
        top_->eval();
        next_fall_ = 1e9;
      } else {
        t_ = next_rise_;
        ck0_rise();
      }
    }
    t_ = t_end;
  }

  // the bit time, each code's pulse and bit centre, and the bit stream for the host's rate
  void set_line(double rate_bps, int m) {
    if (m != 1 && m != 2 && m != 4 && m != 8)
      throw std::invalid_argument("Setup::m must be 1, 2, 4 or 8");
    if (!(rate_bps > 0) || rate_bps > 1 / lane::kUi * (1 + 1e-9))
      throw std::invalid_argument("Setup::rate_bps must lie in (0, 12.8 Gb/s]");
    setup_.rate_bps = rate_bps;
    setup_.m = m;
    // at 12.8 Gb/s the export's pulses as they are; at other rates each code's bit widened
    const bool full = rate_bps == 1 / lane::kUi;
    ui_data_ = (full ? lane::kUi : 1 / rate_bps) / (1 + 1e-6 * setup_.ppm);
    for (int c = 0; c < lane::kCodes; ++c) {
      ex_.pulses[c] = full ? source_.pulses[c] : lane::widen(source_.pulses[c], 1 / rate_bps);
      centre_[c] = full ? lane::peak_time(ex_.pulses[c]) : lane::half_height_centre(ex_.pulses[c]);
      peak_[c] = *std::max_element(ex_.pulses[c].volts.begin(), ex_.pulses[c].volts.end());
    }
    bits_ = lane::prbs7(static_cast<size_t>((t_ + 400e-6) / ui_data_));
  }

  bool dco_running() const {
    return ring_on_ && (setup_.stop_dco_at < 0 || next_rise_ < setup_.stop_dco_at);
  }

  // the kick stops the ring; the ring starts kRingStart after its fall once it has had the kicks
  // it needs
  void watch_kick() {
    const bool kick = top_->kick;
    if (kick && !kick_) {
      ++kicks_;
      ring_on_ = false;
    } else if (!kick && kick_ && setup_.kicks_to_start >= 0 && kicks_ >= setup_.kicks_to_start) {
      ring_on_ = true;
      next_rise_ = t_ + kRingStart;
    }
    kick_ = kick;
  }

  void ck0_rise() {
    top_->ck0 = 1;
    top_->eval();
    const int band = top_->band, fine = top_->fine, code = top_->ctle;
    if (recording_) fine_log_.push_back(fine);
    if (trace_ && period_ % 2 == 0) {
      std::fprintf(trace_, "%.5f %d %d %d %ld\n", 1e6 * t_, band, fine, code, trace_errors_);
      trace_errors_ = 0;
    }
    // the ring takes a new fine code on the edge that sets it
    const double period = 1 / (dco_.freq(band, fine) * drift());
    if (watch_ && (visits_.empty() || visits_.back().code != code))
      visits_.push_back(Visit{code, t_});

    // the sixteen samples of this period
    const lane::Pulse& pulse = ex_.pulses[code];
    const double centre = centre_[code];
    std::array<uint8_t, lane::kPhases> s{};
    std::normal_distribution<double> jitter(0, kJitter), noise(0, kNoiseFailing * peak_[code]);
    const bool noisy = setup_.failing_codes.count(code) != 0;
    const double gain = idle_ ? 0.0 : top_->in_short ? kShortResidue : 1.0;
    const double front = trimmed_offset();
    for (int p = 0; p < lane::kPhases; ++p) {
      double t_ideal = t_ + phase_at_[p] * period;
      double v = gain * lane::received(pulse, bits_, ui_data_, t_ideal + jitter(rng_));
      v += front + ex_.offset_v[p] + (noisy ? noise(rng_) : 0);
      s[p] = v > 0 && p != 2 * setup_.stuck_data + 1;
      // the data samplers that take bit centres: every one at m = 1, D<0>, D<m>, ... at m > 1
      if (p % 2 == 1 && (p / 2) % setup_.m == 0) {
        long k = 0;
        double ph = lane::phase_ui(t_ideal, centre, ui_data_, &k);
        if (p == 1) {
          phase_ = ph;
          phase_min_ = std::min(phase_min_, ph);
          phase_max_ = std::max(phase_max_, ph);
        }
        if (k >= 0 && k < static_cast<long>(bits_.size())) {
          bool wrong = s[p] != bits_[k];
          ++bits_checked_;
          errors_ += wrong;
          trace_errors_ += wrong;
          if (watch_ && !visits_.empty() && t_ > visits_.back().since + relock_s_) {
            ++visits_.back().bits;
            visits_.back().errors += wrong;
          }
        }
      }
    }
    lane::Word w = lane::detect(s, d7_);
    d7_ = s[15];
    if (quiet_) w = lane::Word{};
    if (force_from_ >= 0 && period_ >= force_from_) {
      w.up = 0xFF;
      w.dn = 0;
    }
    ++period_;
    // samples of period n reach lw_retime's output on edge n + 2 and lw_tdet's on edge n + 3
    words_.push_back(w);
    lane::Word out;
    if (static_cast<int>(words_.size()) > kLatency) {
      out = words_.front();
      words_.pop_front();
    }
    top_->d = out.d;
    top_->up = out.up;
    top_->dn = out.dn;
    top_->eval();
    next_fall_ = t_ + period / 2;
    next_rise_ = t_ + period;
  }

  Export source_, ex_;
  Dco dco_;
  Setup setup_;
  std::mt19937 rng_;
  std::unique_ptr<Vlw_digital> top_;
  std::vector<uint8_t> bits_;
  double ui_data_ = lane::kUi;
  std::array<double, lane::kPhases> phase_at_{};
  std::array<double, lane::kCodes> peak_{};
  std::array<double, lane::kCodes> centre_{};
  double t_ = 0, next_rise_ = 0, next_fall_ = 1e9, next_ref_ = kRefPeriod / 2;
  bool ref_level_ = false, kick_ = false, ring_on_ = true, idle_ = false;
  int kicks_ = 0;
  double ramp_c_ = 0, ramp_from_ = 0, ramp_to_ = 0, ramp_start_ = 0, ramp_length_ = 0;
  uint8_t d7_ = 0;
  std::deque<lane::Word> words_;
  long bits_checked_ = 0, errors_ = 0;
  double phase_ = 0, phase_min_ = 1e9, phase_max_ = -1e9;
  bool watch_ = false, recording_ = false, quiet_ = false;
  long period_ = 0, force_from_ = -1;
  double relock_s_ = 0;
  std::vector<Visit> visits_;
  std::vector<int> fine_log_;
  std::FILE* trace_ = nullptr;
  long trace_errors_ = 0;
};

// the checks of one case
struct Case {
  std::string name;
  int checks = 0, fails = 0;
  explicit Case(std::string n) : name(std::move(n)) {}
  void check(bool ok, const std::string& what) {
    ++checks;
    if (!ok) ++fails;
    std::printf("  %s: %s\n", ok ? "pass" : "FAIL", what.c_str());
  }
  void done() const {
    std::printf("case %s: %s (%d checks, %d failed)\n", name.c_str(), fails ? "fail" : "pass",
                checks, fails);
  }
};

template <typename... Args>
std::string fmt(const char* f, Args... args) {
  char buf[256];
  std::snprintf(buf, sizeof buf, f, args...);
  return buf;
}

// the band of the nearer-band rule and the fractional fine code for f on that band
inline int nearer_band(const Dco& dco, double f) {
  int best = 0;
  for (int b = 0; b < lane::kBands; ++b)
    if (std::fabs(dco.freq(b, lane::kFineMid) - f) < std::fabs(dco.freq(best, lane::kFineMid) - f))
      best = b;
  return best;
}

inline double code_for(const Dco& dco, int band, double f) {
  double lo = -2 * lane::kFine, hi = 3 * lane::kFine;
  for (int k = 0; k < 60; ++k) {
    double mid = 0.5 * (lo + hi);
    double fm = dco.scale * dco.band_hz[band] *
                (1 + dco.slope_rel * (mid - dco.fine_shift - lane::kFineMid));
    (fm < f ? lo : hi) = mid;
  }
  return 0.5 * (lo + hi);
}

}  // namespace lane
