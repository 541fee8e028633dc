// Training firmware for the Lewvane lane: the power-up sequence through the register block.
#pragma once

#include <cstdint>
#include <functional>

namespace lewvane {

enum Reg : unsigned {
  CTRL = 0, GAIN_P, GAIN_I, GEAR, CODES, FINE_START, FCAL_WINDOW, FCAL_TIMEOUT, RELOCK,
  STATUS, FINE_READ, INTEG_READ, ERRORS, CTLE_PASS, FCAL_COUNT, ID, RATE, FCAL_RATIO, REG_COUNT
};

constexpr uint16_t kIdValue = 0x4C57;

// CTRL bits
constexpr uint16_t kFcalStart = 1 << 0;
constexpr uint16_t kLoopRun = 1 << 1;
constexpr uint16_t kSearchStart = 1 << 2;
constexpr uint16_t kWindowStart = 1 << 3;
constexpr uint16_t kTrimStart = 1 << 4;
// CTRL read-back: the offset trim's state
constexpr uint16_t kTrimBusy = 1 << 4;
constexpr uint16_t kTrimDone = 1 << 5;
constexpr uint16_t kTrimError = 1 << 6;
constexpr int kTrimMax = 63;            // the trim code's range is -63..63

// STATUS bits
constexpr uint16_t kFcalBusy = 1 << 0;
constexpr uint16_t kFcalDone = 1 << 1;
constexpr uint16_t kFcalError = 1 << 2;
constexpr uint16_t kFcalTimeout = 1 << 3;
constexpr uint16_t kSearchBusy = 1 << 4;
constexpr uint16_t kSearchDone = 1 << 5;
constexpr uint16_t kSearchError = 1 << 6;
constexpr uint16_t kWindowBusy = 1 << 8;
constexpr uint16_t kWindowDone = 1 << 9;
constexpr uint16_t kWindowQuiet = 1 << 13;
constexpr uint16_t kRingRetried = 1 << 14;
constexpr uint16_t kRingDead = 1 << 15;

enum class Error {
  none = 0,
  bad_argument,       // a write out of a field's range, to a read-only register or no register
  no_device,          // ID does not read 0x4C57 after the reset
  fcal_no_answer,     // fcal did not finish within the firmware's own limit
  fcal_timeout,       // the logic's fcal time-out ran out (a ring that stopped counting)
  fcal_dead_ring,     // no ck0 edge after the second kick
  fcal_no_band,       // no band and fine code reaches 1.6 GHz
  search_no_answer,   // the CTLE search did not finish within the firmware's limit
  search_no_data,     // no code passed and the line had too few transitions (idle host)
  search_no_code,     // no code passed with the line carrying transitions
  window_no_answer,   // a PRBS window did not finish within the firmware's limit
  window_no_data,     // the lock check's window had too few transitions
  lock_lost,          // PRBS7 errors after lock
  fine_at_limit,      // the loop's fine code sits at 0 or 511: the ring cannot follow the data
  trim_no_answer,     // the offset trim did not finish within the firmware's limit
  trim_at_limit,      // the trim code reached -63 or 63 before the vote's sign flipped
  rate_unknown,       // a line rate that is not in the rate table
  rate_out_of_reach,  // fcal found no band and fine code for the rate's ring frequency
};

const char* error_name(Error e);

enum class Step { none, power_up, configure, fcal, trim, release, search, retrim, lock_check };

// One line rate: R = 8 f / m with the ring at f and m = 2^log2m data samplers a bit. ratio is
// fcal's target in ck0 cycles a refclk cycle (5.11 fixed point), fine_window fcal's fine count
// window in refclk cycles (2,560 ck0 counts or more: 400 ppm), and the loop's gains in register
// units.
struct Rate {
  double bps;
  unsigned log2m;
  unsigned ratio;
  unsigned fine_window;
  unsigned kp, kp_acq, ki, ki_acq, gear;
};

// the rate table: the standard host-side rates and 12.8 Gb/s
extern const Rate kRates[];
extern const unsigned kRateCount;

// the table's entry within 1 ppm of bps, or nullptr
const Rate* find_rate(double bps);

const char* step_name(Step s);

// The host's access to the IP: register reads and writes, a wait counted in refclk cycles
// (100 MHz), the IP's power-on reset pin held and released, and the host's transmitter held at
// electrical idle (true) or sending its training pattern again (false).
struct Bus {
  std::function<uint16_t(unsigned)> read;
  std::function<void(unsigned, uint16_t)> write;
  std::function<void(unsigned)> wait;
  std::function<void()> reset;
  std::function<void(bool)> idle;
};

// Defaults equal the register block's reset values; limits are in refclk cycles.
struct Settings {
  unsigned kp = 2, kp_acq = 8;            // fine LSB a vote
  unsigned ki = 16, ki_acq = 64;          // 1/256 LSB a vote
  unsigned gear = 32;                     // updates in the acquisition gear
  unsigned band_window = 32, fine_window = 160;
  unsigned fcal_timeout = 64;             // slots of the longer count window and 16 cycles
  unsigned relock = 100;
  unsigned acquire = 200;                 // loop running before the CTLE search
  unsigned lock_windows = 1;              // PRBS windows of 8192 bits in the lock check
  unsigned fcal_limit = 20000;
  unsigned search_limit = 20000;
  unsigned window_limit = 2000;
  unsigned trim_limit = 20000;
};

struct Readback {
  int band = 0, ctle = 0, fine_start = 0, fine = 0, trim = 0;
  double integ = 0;                       // fine LSB
  int ctle_pass = 0, errors = 0, fcal_count = 0, status = 0;
};

struct Result {
  Error error = Error::none;
  Step step = Step::none;                 // the step that failed
  int status = 0;                         // STATUS when it failed
  long errors = 0;                        // PRBS7 errors over the lock check's windows
  int fcal_fine = -1;                     // FINE_START as fcal loaded it; -1 where fcal failed
  Readback codes;
};

class Trainer {
 public:
  Trainer(const Bus& bus, const Settings& settings = Settings());

  // the whole sequence: reset, configuration, fcal, offset trim, loop release, CTLE search, offset
  // trim at the searched code, lock check, read-back; on an error the loop is held (CTRL 0) and
  // the codes are left as the logic left them
  Result train();
  // the same at a rate of the table: after the reset its RATE, FCAL_RATIO, fine window and gains
  // are written with the loop held; a rate change while locked is a call with the new rate
  Result train(double rate_bps);

  // the steps of train(), in its order
  Error power_up();
  Error configure();
  // the rate's registers and gains, the loop held; rate_unknown leaves every register alone
  Error set_rate(double rate_bps);
  Error calibrate();
  Error release_loop();
  Error search_ctle();
  // the front end's offset trim at the CTLE code in use: the host's transmitter idle, the loop
  // held at its code, the inputs shorted by the logic; then the transmitter sending again and,
  // if the loop ran, the loop released and relocked
  Error trim_offset();
  Error check_lock(long* errors = nullptr);
  Readback read_back();
  void hold();

  // one register write with its range checked; nothing is written on bad_argument
  Error write_register(unsigned addr, unsigned value);
  // band and CTLE code written by hand (the loop held); fine start likewise
  Error set_codes(unsigned band, unsigned ctle);
  Error set_fine_start(unsigned fine);

  int last_status() const { return status_; }

 private:
  // reads addr until (value & mask) or the limit; keeps STATUS for last_status()
  int poll(uint16_t mask, unsigned limit, unsigned addr = STATUS);
  Error set(unsigned addr, unsigned value);
  // train()'s sequence, at the table's rate where rate is not null
  Result run(const Rate* rate);

  Bus bus_;
  Settings settings_;
  int status_ = 0;
  int fcal_fine_ = -1;
};

}  // namespace lewvane
