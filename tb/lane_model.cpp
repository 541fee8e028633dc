#include "lane_model.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace lane {

namespace {

const char* const kFormat = "lewvane-export 1";

double number(const std::string& word, int line, const std::string& what) {
  size_t used = 0;
  double v = 0;
  try {
    v = std::stod(word, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != word.size() || !std::isfinite(v))
    throw ExportError("line " + std::to_string(line) + ": " + what + ": '" + word +
                      "' is not a finite number");
  return v;
}

int index(const std::string& word, int top, int line, const std::string& what) {
  double v = number(word, line, what);
  if (v != std::floor(v) || v < 0 || v >= top)
    throw ExportError("line " + std::to_string(line) + ": " + what + " index " + word +
                      " outside 0.." + std::to_string(top - 1));
  return static_cast<int>(v);
}

void need(bool ok, const std::string& msg) {
  if (!ok) throw ExportError(msg);
}

}  // namespace

Export read_export(const std::string& path) {
  std::ifstream in(path);
  need(in.good(), "export " + path + " missing");
  std::string text;
  int line = 0;
  need(static_cast<bool>(std::getline(in, text)) && text == kFormat,
       path + ": first line is not '" + kFormat + "'");
  line = 1;
  Export e;
  std::set<std::string> seen;
  std::set<int> bands, codes;
  bool ended = false;
  while (std::getline(in, text)) {
    ++line;
    std::istringstream ws(text);
    std::vector<std::string> w;
    for (std::string x; ws >> x;) w.push_back(x);
    if (w.empty() || w[0][0] == '#') continue;
    need(!ended, "line " + std::to_string(line) + ": a record after the end line");
    const std::string& key = w[0];
    const size_t n = w.size() - 1;
    auto once = [&](const std::string& k) {
      need(seen.insert(k).second, "line " + std::to_string(line) + ": " + k + " repeated");
    };
    if (key == "corner" && n == 1) {
      once(key);
      e.corner = w[1];
    } else if (key == "samples_per_ui" && n == 1) {
      once(key);
      need(number(w[1], line, key) == kSamplesPerUi, "samples_per_ui must be 32");
    } else if (key == "dco_band" && n == 2) {
      int b = index(w[1], kBands, line, key);
      need(bands.insert(b).second, "line " + std::to_string(line) + ": band given twice");
      e.band_hz[b] = number(w[2], line, key);
    } else if (key == "dco_fit_band" && n == 1) {
      once(key);
      e.fit_band = index(w[1], kBands, line, key);
    } else if (key == "dco_fine" && n == 2) {
      e.fit_codes.push_back(index(w[1], kFine, line, key));
      e.fit_hz.push_back(number(w[2], line, key));
    } else if (key == "sampler_offset_mv" && n == kPhases) {
      once(key);
      for (int p = 0; p < kPhases; ++p) e.offset_v[p] = 1e-3 * number(w[1 + p], line, key);
    } else if (key == "phase_spacing_ps" && n == kPhases) {
      once(key);
      for (int p = 0; p < kPhases; ++p) e.spacing_s[p] = 1e-12 * number(w[1 + p], line, key);
    } else if (key == "pulse" && n == kPulseSamples + 2) {
      int c = index(w[1], kCodes, line, key);
      need(codes.insert(c).second, "line " + std::to_string(line) + ": pulse given twice");
      e.pulses[c].t0 = 1e-12 * number(w[2], line, key);
      e.pulses[c].volts.resize(kPulseSamples);
      for (int k = 0; k < kPulseSamples; ++k)
        e.pulses[c].volts[k] = 1e-3 * number(w[3 + k], line, key);
    } else if (key == "end" && n == 0) {
      ended = true;
    } else {
      throw ExportError("line " + std::to_string(line) + ": unknown or malformed record '" +
                        key + "'");
    }
  }
  need(ended, path + ": no end line (file cut short)");
  for (const char* k : {"corner", "samples_per_ui", "dco_fit_band", "sampler_offset_mv",
                        "phase_spacing_ps"})
    need(seen.count(k) == 1, path + ": record " + k + " missing");
  need(bands.size() == kBands, path + ": dco_band needs all 32 bands");
  need(codes.size() == kCodes, path + ": pulse needs all 32 codes");
  need(e.fit_codes.size() == 5, path + ": dco_fine needs five codes");
  for (int b = 0; b < kBands; ++b) {
    need(e.band_hz[b] > 0, path + ": a band frequency is not positive");
    need(b == 0 || e.band_hz[b] > e.band_hz[b - 1],
         path + ": the DCO does not rise with the band code");
  }
  double a, s;
  dco_fit(e, &a, &s);
  need(s > 0, path + ": the DCO does not rise with the fine code");
  double period = 0;
  for (double x : e.spacing_s) {
    need(x > 0, path + ": a phase spacing is not positive");
    period += x;
  }
  need(std::fabs(period - 625e-12) < 6.25e-12, path + ": phase spacings do not add to 625 ps");
  return e;
}

void dco_fit(const Export& e, double* a, double* s) {
  const size_t n = e.fit_codes.size();
  if (n < 2 || e.fit_hz.size() != n) throw ExportError("the DCO fit needs two or more codes");
  double mx = 0, my = 0;
  for (size_t k = 0; k < n; ++k) {
    mx += e.fit_codes[k];
    my += e.fit_hz[k];
  }
  mx /= n;
  my /= n;
  double sxx = 0, sxy = 0;
  for (size_t k = 0; k < n; ++k) {
    sxx += (e.fit_codes[k] - mx) * (e.fit_codes[k] - mx);
    sxy += (e.fit_codes[k] - mx) * (e.fit_hz[k] - my);
  }
  if (sxx == 0) throw ExportError("the DCO fit needs two or more distinct codes");
  *s = sxy / sxx;
  *a = my - *s * mx;
}

Dco::Dco(const Export& e) : band_hz(e.band_hz) {
  double a, s;
  dco_fit(e, &a, &s);
  slope_rel = s / (a + s * kFineMid);
}

double Dco::freq(int band, int fine) const {
  return scale * band_hz[band] * (1 + slope_rel * (fine - fine_shift - kFineMid));
}

std::vector<uint8_t> prbs7(size_t n, unsigned seed) {
  std::vector<uint8_t> b;
  for (int k = 0; k < 7; ++k) b.push_back((seed >> k) & 1);
  while (b.size() < n) b.push_back(b[b.size() - 6] ^ b[b.size() - 7]);
  b.resize(n);
  return b;
}

double received(const Pulse& p, const std::vector<uint8_t>& bits, double ui, double t) {
  const double dt = kUi / kSamplesPerUi;
  const double span = dt * (p.volts.size() - 1);
  const double rel = t - p.t0;
  long first = static_cast<long>(std::ceil((rel - span) / ui));
  long last = static_cast<long>(std::floor(rel / ui));
  if (first < 0) first = 0;
  if (last >= static_cast<long>(bits.size()))
    throw std::out_of_range("received(): the bit stream is too short for this time");
  double v = 0;
  for (long j = first; j <= last; ++j) {
    double x = (rel - j * ui) / dt;
    long k = static_cast<long>(std::floor(x));
    if (k < 0 || k + 1 >= static_cast<long>(p.volts.size())) continue;
    double f = x - k;
    double pv = p.volts[k] + f * (p.volts[k + 1] - p.volts[k]);
    v += bits[j] ? pv : -pv;
  }
  return v;
}

Word detect(const std::array<uint8_t, kPhases>& s, uint8_t d7_before) {
  Word w;
  for (int i = 0; i < 8; ++i) {
    uint8_t e = s[2 * i], dcur = s[2 * i + 1];
    uint8_t dprev = i == 0 ? d7_before : s[2 * i - 1];
    w.d |= dcur << i;
    w.up |= (dprev ^ e) << i;
    w.dn |= (e ^ dcur) << i;
  }
  return w;
}

double phase_ui(double t, double centre_s, double ui, long* bit_index) {
  double x = (t - centre_s) / ui;
  double k = std::floor(x + 0.5);
  if (bit_index) *bit_index = static_cast<long>(k);
  return x - k;
}

double peak_time(const Pulse& p) {
  size_t best = 0;
  for (size_t k = 1; k < p.volts.size(); ++k)
    if (p.volts[k] > p.volts[best]) best = k;
  return p.t0 + best * (kUi / kSamplesPerUi);
}

Pulse widen(const Pulse& p, double ui) {
  const double dt = kUi / kSamplesPerUi;
  const size_t n = p.volts.size();
  if (!(ui >= kUi) || n < 2)
    throw std::invalid_argument("widen(): ui must be at least one kUi and the pulse not empty");
  const size_t extra = static_cast<size_t>(std::ceil(ui / dt));
  std::vector<double> step(n + extra + 1, 0.0);
  for (size_t i = 0; i < step.size(); ++i)
    for (size_t j = i % kSamplesPerUi; j <= i; j += kSamplesPerUi)
      if (j < n) step[i] += p.volts[j];
  Pulse out;
  out.t0 = p.t0;
  out.volts.resize(n + extra);
  for (size_t i = 0; i < out.volts.size(); ++i) {
    const double x = i - ui / dt;
    double late = 0;
    if (x >= 0) {
      const size_t k = static_cast<size_t>(std::floor(x));
      const double f = x - k;
      late = step[k] + f * (step[k + 1] - step[k]);
    }
    out.volts[i] = step[i] - late;
  }
  return out;
}

double half_height_centre(const Pulse& p) {
  const double peak = *std::max_element(p.volts.begin(), p.volts.end());
  if (!(peak > 0)) throw std::invalid_argument("half_height_centre(): no positive peak");
  size_t first = 0, last = 0;
  bool seen = false;
  for (size_t k = 0; k < p.volts.size(); ++k)
    if (p.volts[k] >= 0.5 * peak) {
      if (!seen) first = k;
      seen = true;
      last = k;
    }
  return p.t0 + 0.5 * (first + last) * (kUi / kSamplesPerUi);
}

int self_test() {
  int fails = 0;
  auto check = [&](bool ok, const char* what) {
    std::printf("self-test %s: %s\n", what, ok ? "pass" : "FAIL");
    fails += !ok;
  };

  // PRBS7: the first 16 bits from seed 0x7F and the period of 127
  auto b = prbs7(300);
  uint32_t first = 0;
  for (int k = 0; k < 16; ++k) first |= b[k] << k;
  check(first == 0x207F, "prbs7 first 16 bits (0x207f, as the channel model generates them)");
  bool periodic = true;
  for (int k = 0; k + 127 < 300; ++k) periodic = periodic && b[k] == b[k + 127];
  check(periodic, "prbs7 period 127");

  // transition rule: a rise between D<2> and D<3>; edge E<3> already high is late (UP<3>)
  std::array<uint8_t, kPhases> s{};
  for (int p = 7; p < kPhases; ++p) s[p] = 1;     // E<3> is phase 6: still low
  Word w = detect(s, 0);
  check(w.d == 0xF8 && w.dn == 0x08 && w.up == 0x00, "detector: early edge gives DN<3> only");
  s[6] = 1;                                        // E<3> high: the clock is late
  w = detect(s, 0);
  check(w.up == 0x08 && w.dn == 0x00, "detector: late edge gives UP<3> only");
  w = detect(s, 1);
  check(w.up == 0x09, "detector: D<-1> is D<7> of the word before");

  // received(): a rectangular pulse of 1 UI and 0.1 V, bits 1 0 1 1
  Pulse p;
  p.t0 = 1e-9;
  p.volts.assign(kPulseSamples, 0.0);
  for (int k = 0; k < kSamplesPerUi; ++k) p.volts[k] = 0.1;
  std::vector<uint8_t> bits{1, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0,
                            0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
  double v0 = received(p, bits, kUi, 1e-9 + 0.5 * kUi);
  double v1 = received(p, bits, kUi, 1e-9 + 1.5 * kUi);
  check(std::fabs(v0 - 0.1) < 1e-12 && std::fabs(v1 + 0.1) < 1e-12,
        "received: rectangle pulse gives +0.1 V then -0.1 V");
  p.volts[40] = 0.05;                              // a cursor 1.25 UI after the main one
  double v2 = received(p, bits, kUi, 1e-9 + 2.5 * kUi);
  double v3 = received(p, bits, kUi, 1e-9 + 40 * (kUi / kSamplesPerUi));
  check(std::fabs(v2 - 0.1) < 1e-12 && std::fabs(v3 - (0.05 - 0.1)) < 1e-12,
        "received: a post cursor adds with its bit's sign");
  check(std::fabs(peak_time(p) - 1e-9) < 1e-15, "peak_time: first sample of the rectangle");

  // widen(): one kUi gives the pulse back, two kUi the pulse and itself one kUi later, and a
  // 3.3 UI rectangle stands 0.1 V high for 3.3 UI with its centre in the middle
  Pulse one = widen(p, kUi), two = widen(p, 2 * kUi);
  bool same = true, doubled = true;
  for (size_t i = 0; i < p.volts.size(); ++i) {
    same = same && std::fabs(one.volts[i] - p.volts[i]) < 1e-12;
    double want = p.volts[i] + (i >= kSamplesPerUi ? p.volts[i - kSamplesPerUi] : 0.0);
    doubled = doubled && std::fabs(two.volts[i] - want) < 1e-12;
  }
  check(same && doubled, "widen: one kUi is the pulse, two kUi the pulse twice");
  Pulse rect;
  rect.t0 = 1e-9;
  rect.volts.assign(kPulseSamples, 0.0);
  for (int i = 0; i < kSamplesPerUi; ++i) rect.volts[i] = 0.1;
  Pulse wide = widen(rect, 3.3 * kUi);
  const int top = static_cast<int>(3.3 * kSamplesPerUi);
  check(std::fabs(wide.volts[top - 2] - 0.1) < 1e-12 && std::fabs(wide.volts[top + 2]) < 1e-12 &&
            std::fabs(half_height_centre(wide) - (1e-9 + 0.5 * top * kUi / kSamplesPerUi)) <
                0.6 * kUi / kSamplesPerUi,
        "widen: a 3.3 UI rectangle, centred at 1.65 UI");

  // phase_ui: a sample 0.3 UI after a centre, and 0.3 UI before the next one
  long k = 0;
  double ph = phase_ui(2e-9 + 5.3 * kUi, 2e-9, kUi, &k);
  check(std::fabs(ph - 0.3) < 1e-9 && k == 5, "phase_ui: +0.3 UI after centre 5");
  ph = phase_ui(2e-9 + 5.7 * kUi, 2e-9, kUi, &k);
  check(std::fabs(ph + 0.3) < 1e-9 && k == 6, "phase_ui: -0.3 UI before centre 6");

  // the DCO rule: a line through (240, 1.58 GHz) .. (272, 1.62 GHz), band 3 at 1.6 GHz mid
  Export e;
  for (int bnd = 0; bnd < kBands; ++bnd) e.band_hz[bnd] = 1.54e9 + 20e6 * bnd;
  e.fit_band = 3;
  for (int c = 0; c < 5; ++c) {
    e.fit_codes.push_back(240 + 8 * c);
    e.fit_hz.push_back(1.58e9 + 10e6 * c);
  }
  Dco dco(e);
  check(std::fabs(dco.freq(3, 256) - 1.6e9) < 1, "dco: band at mid fine (256)");
  check(std::fabs(dco.freq(3, 264) - 1.61e9) < 1, "dco: +8 codes, 1.25 MHz a code");
  check(std::fabs(dco.freq(0, 248) - 1.54e9 * (1 - 8 * 1.25e6 / 1.6e9)) < 1,
        "dco: another band takes the relative slope");
  check(std::fabs(dco.freq(3, 511) - 1.6e9 * (1 + 255 * 1.25e6 / 1.6e9)) < 1,
        "dco: the top code of the nine bits");
  dco.fine_shift = 4;
  check(std::fabs(dco.freq(3, 260) - 1.6e9) < 1, "dco: a ring shifted by 4 codes");
  return fails;
}

}  // namespace lane
