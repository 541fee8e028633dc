// The lane around the logic, as the model's export describes it: the DCO per band and fine
// code, the samplers on the pulse response of the CTLE code in use, and the retimer and
// transition detector that turn one DCO period into d, up and dn.
#pragma once

#include <array>
#include <cstdint>
#include <map>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace lane {

constexpr int kBands = 32;
constexpr int kFine = 512;
constexpr int kFineMid = 256;
constexpr int kCodes = 32;
constexpr int kPhases = 16;
constexpr int kSamplesPerUi = 32;
constexpr int kPulseSamples = 1024;
constexpr double kUi = 78.125e-12;
constexpr double kRefclk = 100e6;
constexpr double kTarget = 1.6e9;

struct ExportError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Pulse {
  double t0 = 0;                       // s, first sample after the bit's start at the driver
  std::vector<double> volts;           // on a 1/32 UI grid
};

struct Export {
  std::string corner;
  std::array<double, kBands> band_hz{};   // Hz at mid fine, rising with the band code
  int fit_band = -1;
  std::vector<int> fit_codes;
  std::vector<double> fit_hz;
  std::array<double, kPhases> offset_v{};
  std::array<double, kPhases> spacing_s{};
  std::array<Pulse, kCodes> pulses;
};

// reads and checks an export file; throws ExportError on anything the model does not write
Export read_export(const std::string& path);

// least-squares line f = a + s * fine through the fit runs
void dco_fit(const Export& e, double* a, double* s);

// the DCO by the export's rule: f_band(band) * (a + s * fine) / (a + s * kFineMid)
class Dco {
 public:
  explicit Dco(const Export& e);
  double freq(int band, int fine) const;
  double lsb_hz(int band) const { return band_hz[band] * slope_rel; }
  std::array<double, kBands> band_hz{};
  double slope_rel = 0;                // 1/LSB, relative to the frequency at mid fine
  double scale = 1;                    // whole-ring factor (1 + error)
  double fine_shift = 0;               // the lane's ring needs this many more codes
};

// PRBS7, x^7 + x^6 + 1, b[k] = (seed >> k) & 1 for k < 7, then b[n] = b[n-6] ^ b[n-7]
std::vector<uint8_t> prbs7(size_t n, unsigned seed = 0x7F);

// the received differential voltage at time t (s) for the bits sent from t = 0 at bit time ui
double received(const Pulse& p, const std::vector<uint8_t>& bits, double ui, double t);

// one detector word from the sixteen samples of a period (phase order) and D<7> before them
struct Word {
  uint8_t d = 0, up = 0, dn = 0;
};
Word detect(const std::array<uint8_t, kPhases>& samples, uint8_t d7_before);

// signed distance in UI of a data sample at time t from the nearest bit centre, the centre
// lying at centre_s + k * ui
double phase_ui(double t, double centre_s, double ui, long* bit_index);

// the time of the pulse's peak after the bit's start (s)
double peak_time(const Pulse& p);

// the response to one bit of width ui from the export's pulse of one kUi bit: the step response
// (the pulse repeated every kUi) less itself ui later, on the same grid, ui longer
Pulse widen(const Pulse& p, double ui);

// the middle of the span where the pulse stands above half its peak (s), the bit's centre for a
// bit much wider than the channel's response
double half_height_centre(const Pulse& p);

int self_test();

}  // namespace lane
