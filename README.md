# Lewvane

Lewvane is receive-side clock and data recovery IP for the host-facing electrical side of an optical
module. It recovers 12.8 Gb/s NRZ from a board trace and connector, on ASAP7 low-threshold FinFETs
at 0.7 V. Its defining technique is an eighth-rate bang-bang phase detector: sixteen StrongARM
samplers with SR latches on sixteen phases of a 1.6 GHz ring DCO, eight on data centres and eight on
edges, whose transition detector emits UP and DN to a second-order digital loop filter. Three
source-degenerated CTLE stages and a gain buffer sit ahead of the samplers. This is a pre-layout
design on predictive models. Every analog block is a hand-written transistor schematic with
estimated wire loads, and the logic is SystemVerilog.

Lewvane is signed off at 12.8 Gb/s. `signoff run signoff/lewvane.toml --release` on commit fc1fa8c
(2026-12-23, a clean clone beside a copy of ../shared, 8 cores, 3,567 s) ended **SIGNOFF PASS**:
all 31 spec items met at tt, ss and ff on the schematic lane, its model and its routed logic, and all
six planted faults caught (Release run, below). The clean-clone CI run on commit e07247a
(2026-12-24, 45 minutes) ended SIGNOFF PASS with the same figures within their resolution, after
the phase runs and the lane's lead-in were shortened (CPU time, below), and with the line rates'
logic (Line rates, below), whose routed layout it times.

## Block diagram

```
 bench driver 800 mVppd, 2 x 50 ohm, 20 ps edges, PRBS7
   -> AC coupling 100 nF -> channel (RLGC, 14 dB at 6.4 GHz, 150 fF TX pad)     model/lewvane/channel.py
   -> lw_pad_term (150 fF, 2 x 50 ohm to VCM), lw_in_short across it             spice/lw_pad_term.sp
   -> lw_ctle: 3 x lw_ctle_stage, code {r1 r0 c2 c1 c0}                         spice/lw_ctle*.sp
   -> lw_buf + lw_offset_dac (6-bit trim on the sampler bus)                     spice/lw_buf.sp
   -> 16 x lw_sampler (StrongARM + SR latch)             <- 16 x lw_ck2cmos <- lw_dco (8-cell ring,
   -> lw_retime (TSPC flops, one DCO period a word)          band caps, kick on cell 0, headers
   -> lw_tdet (pass-gate XOR + TSPC flops):                  fed by the 9-bit lw_fine_dac)
      d[7:0], up[7:0], dn[7:0] at 1.6 GHz on ck0
   -> logic (rtl/, lw_digital): lw_demux 1:2 -> lw_vote -> lw_loopfilter (PI) -> fine[8:0]
      lw_fcal (band and fine against refclk, dead-ring retry), lw_ctle_search, lw_prbs7chk,
      lw_trim (offset trim: the data samplers' vote with the inputs shorted) -> trim, short,
      lw_regs, lw_startup (power-on kick, then the ck0 domains' reset release) -> kick
 lw_bias: IREF 50 uA -> vbn (all tails and DAC cells), VCM
```

## Setting up and running

The project needs ngspice 45 (with OSDI and d_cosim), Verilator 5, Icarus 13, g++, the ASAP7 kit
under `$PDK_ROOT/asap7`, OpenROAD and yosys with the stock OpenROAD flow scripts at `$FLOW_HOME`,
KLayout's Python module under `$PYTHON_EXE`, and `signoff`, the project's sign-off command. The
Python packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed by `make deps`, on
which both commands below depend, and by `.ci/run`, which then runs `make test`:

    make lane    # the whole transistor lane at the typical corner (about 40 minutes)
    make test    # the firmware's tests, pytest, then signoff run (what CI's .ci/run calls)

`make test` runs the firmware's tests (`make fw-test`), `pytest` on `tests/` and `signoff run
signoff/lewvane.toml` (every bench at the tt, ss and ff corners), then prints `signoff/pending`, the
list of every unmet row and every part not built yet. The last line of `signoff run` is its verdict,
and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands on the
pending list. The pending list now holds only the project's own rows (keys `own:NAME`): CPU
budgets and a crossing of corners that the sign-off tool cannot run.

## Results

Every figure below comes from the clean-clone `.ci/run` on commit e07247a (2026-12-24, an empty
HOME, 8 cores, 2,714 s of wall, SIGNOFF PASS), called "the CI run", unless a row names another run.
The CI run and the release run on commit fc1fa8c printed the same figures, CPU aside, but the dco
bench's phase errors (their seeded runs then started cold; every seed within 0.025 ps) and the
lane's median loop latency (within 0.5 ps).

| lane figure | tt | ss | ff | from |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 1016 | 0 / 1016 | 0 / 1016 | transistors |
| inner eye at the sampler inputs over the compared bits (mVppd x UI) | 725 x 0.875 | 758 x 0.875 | 592 x 0.797 | transistors |
| eye about 0 V where the data samplers take their input (mVppd); sampler aperture (ps) | 688; 7.7 | 714; 10.1 | 571; 6.0 | transistors |
| model's pattern eye at the trained code (mVppd x UI); error against the lane (%) | 756 x 0.875; 4.3, 0.0 | 783 x 0.844; 3.3, 3.6 | 630 x 0.813; 6.4, 2.0 | model against transistors |
| lane supply energy over the compared bits (pJ/bit) | 0.389 | 0.346 | 0.442 | transistors |
| power by domain: front end; clock; samplers; retimer and detector (mW) | 3.35; 1.46; 0.117; 0.044 | 2.97; 1.31; 0.103; 0.045 | 3.67; 1.80; 0.138; 0.048 | transistors |
| lane supply power (mW); the domains' sum against it (%) | 4.97; -1e-5 | 4.43; -1e-4 | 5.65; -1e-5 | transistors |
| logic power at 12.8 Gb/s, routed, kit TT Liberty (mW); per bit (pJ/bit) | 4.80; 0.375 | not run | not run | RTL through the flow, extracted |
| lane and logic together (pJ/bit) | 0.764 | | | transistors and extracted logic |
| update at which comparison starts (of 0..1); phase there against the bits' centres (UI) | 0; -0.040 | 0; -0.005 | 0; -0.026 | transistors (RTL loop) |
| recovered clock phase over the compared words, pk-pk with drift removed; drift (UI) | 0.091; +0.011 | 0.076; +0.013 | 0.115; +0.013 | transistors (RTL loop) |
| the harness's tracking swing at the same gains (UIpp) | 0.138 | 0.109 | 0.128 | RTL on the model |
| loop latency, first sample to fine code, median / greatest (ns) | 3.20 / 3.20 | 3.22 / 3.22 | 3.19 / 3.20 | transistors (RTL loop) |
| training's locked integrator (the lane's start); the model ring's 1.6 GHz code; the lane's mean fine code over the compared words (9-bit LSB) | 247; 246.30; 245.47 | 254; 253.69; 254.72 | 265; 264.98; 264.22 | model (training) and transistors |
| CTLE code, DCO band (training by the logic on the model) | 12, 19 | 12, 24 | 12, 15 | RTL on the model of transistor block runs |
| samplers' regeneration time constant; largest step (ps) | 2.65; 3.71 | 4.77; 4.00 | 2.16; 3.02 | transistors |
| lane's training CPU (s); alignment run and deck CPU (s); CPU s a simulated bit | 181; 1286; 1.03 | 200; 1166; 0.93 | 195; 1543; 1.23 |  |

| model bench figure | tt | ss | ff | from |
|---|---|---|---|---|
| training: reset to lock, worst of 0 and +-100 ppm, both offset trims included (us); failed checks | 48.43; 0 | 48.66; 0 | 48.42; 0 | RTL on the model |
| trained band, fcal's fine, locked fine, CTLE code | 19, 246, 247.00, 12 | 24, 252, 254.00, 12 | 15, 264, 265.19, 12 | RTL on the model |
| offset trim for a front end of +20 mV at the bus: code; offset left (mV) | -14; -0.02 | -14; -0.02 | -14; -0.02 | RTL on the model |
| model eye at the trained code, limited model (mVppd x UI) | 756 x 0.875 | 783 x 0.844 | 630 x 0.813 | model |
| statistical eye height (mV); bathtub width at 1e-12 (UI) | 742; 0.719 | 770; 0.680 | 615; 0.641 | model |
| sampler offset sigma, 16 seeds; front-end offset sigma at the trained code untrimmed, trimmed, 8 seeds (mV) | 3.41; 17.1, 1.15 | 3.45; 13.2, 0.98 | 3.31; 17.6, 0.91 | transistors, seeded |
| voltage budget margin with the trimmed offset (mV); timing budget margin (ps), every term printed with its source | 312.2; 15.5 | 308.0; 13.7 | 216.5; 11.8 | model |
| harness's tracking swing after training (UIpp), the budget's dither | 0.138 | 0.109 | 0.128 | RTL on the model |
| DCO supply pushing at the trained code (% of f a mV) | 0.0207 | 0.0476 | 0.0143 | transistors |
| model's eye against the transistor front end: error at the trained code (%) | 3.0 | 2.2 | 4.3 | model against transistors |
| sinusoidal jitter tolerance at 2 MHz (UIpp) | 3.94 | 3.19 | 4.03 | model estimate |
| model bench CPU (s); of it the training | 293; 185 | 291; 194 | 287; 189 |  |

| block figure | tt | ss | ff | from |
|---|---|---|---|---|
| DCO band and 1.6 GHz fine code (0..511); fine spare (%) | 19, 245.7; 48.0 | 24, 254.4; 49.7 | 15, 265.5; 48.0 | transistors |
| fine range (% of f); mean fine LSB (MHz, % of f); band step between the two bands fcal compares (%) | 24.0; 0.671, 0.042; 2.06 | 19.5; 0.553, 0.035; 2.47 | 26.9; 0.737, 0.046; 2.34 | transistors |
| ring drift at mid fine to the other end of 0 to 85 C (% of f; codes) | 0 C -1.33, +31.2; 85 C +2.74, -68.2 | 0 C -1.33; +33.9 | 85 C +7.37; -163.1 | transistors |
| temperature spare after training, the worse placement (% of the fine range) | 31.0 | 35.1 | 12.3 | transistors |
| f(band 31, fine 511) (MHz); header V_DS there (V), at 0 C and 85 C | 2284, 0.238; 2336, 0.247 | 2039, 0.172; 2037, 0.179 | 2475, 0.300; 2578, 0.312 | transistors |
| ring start after the kick's release, worst of power-up at band 0 fine 0 and band 31 fine 511 and of release from the latch (ns) | 0.751 | 0.934 | 0.701 | transistors, seeded |
| phase error at the sampler clock pins, worst of 8 seeds, each phase averaged over 16 settled periods (ps); seed, phase | 3.26; 8, 9 | 2.85; 8, 11 | 3.93; 8, 13 | transistors, seeded |
| the same with nominal devices (ps) | 0.03 | 0.01 | 0.04 | transistors |
| ring with its fine DAC at the 1.6 GHz code (mW) | 1.07 | 1.03 | 1.11 | transistors |
| retimer and detector: wrong / checked bits; hold, setup margin (ps) | 0 / 360; 29.9, 121.7 | 0 / 360; 43.3, 92.2 | 0 / 744; 21.0, 147.0 | transistors |

| block figure, one corner or none | figure | from | run |
|---|---|---|---|
| CTLE boost at 6.4 GHz over DC, codes 0..31 (dB), ss | -2.00 to 29.1 at 0 C, -1.87 to 27.7 at 85 C | transistors | CI run, `ctle` |
| sampler resolve at 20 mV, worst over input common mode (ps), ss | 38.9 at 0 C, 41.4 at 85 C | transistors | CI run, `sampler` |
| sampler offset sigma, 64 seeds (mV), ss | 3.06 (3.0626) | transistors, seeded | CI run, `sampler_mc` |
| logic bench: failed checks / checks, cases; lock (us) | 0 / 402, 37; 46.75 at 0 and +100 ppm, 48.43 at -100 ppm (front end at +20 and -30 mV, trimmed before and after the search) | RTL on the model's typical export (`tests/cases/logic_tt.txt`, from the model bench at tt on commit b57caab: band 19) | CI run, `logic` |
| logic bench: ring that starts after the second kick (lock, us); ring that never starts (error after, us) | 43.67; 0.46 | RTL on the model's typical export | CI run, `logic` |
| logic bench: ring drift of 4.0 % ramped over 0 to 85 C in 50 us after lock, both ways: fine code from, to; checker errors | 246.9 to 156.8 and to 344.9; 0 in 142 windows | RTL on the model's typical export | CI run, `logic` |
| reset test: unknown / checked output bits, ck0 still while the kick is high | 0 / 36 | RTL, Icarus | CI run, `reset` |
| front-end offset sigma at the sampler bus, codes 0 / 12 / 26, 32 seeds, untrimmed (mV) | 22.4 / 18.7 / 11.8 at tt, 16.5 / 13.9 / 9.1 at ss, 23.4 / 19.5 / 12.4 at ff | transistors, seeded | CI run, `frontend_offset` |
| the same after the training's trim at that code (mV), row `frontend_trimmed_offset` (at most 2); worst seed at code 12 | 0.93 / 0.91 / 1.13 at tt, 0.84 / 1.06 / 1.02 at ss, 0.83 / 0.91 / 0.91 at ff; 1.57, 1.78, 1.55 | transistors, seeded | CI run, `frontend_offset` |
| trim step at the bus (mV); codes used at code 0; share of a driven line's swing left by the short (%) | 1.43, 1.60, 1.26 at tt, ss, ff; -33 to 46 of -63..63; 74, 79, 70 | transistors | CI run, `frontend_offset` |

The ring's cell is built at twice the fins, capacitance and current that its frequency needs, so
that the sixteen sampling phases match (Phase spacing of the sampling clocks: attempts, attempt 7).
Before the scaling the worst seeded phase error was 4.50, 3.57 and 5.43 ps at tt, ss and ff and
the ring with its fine DAC drew 0.79, 0.77 and 0.82 mW (clean-clone CI run on commit 08cf4da);
the clock domain now draws about 0.27 mW more at tt, and the lane's energy rose from 0.367 to
0.389 pJ/bit there. The datasheet gives the power by domain with each domain's blocks.

### How the lane is run and measured

"Transistors" means the schematic netlists of the lane's blocks in ngspice 45 with junction
areas and estimated wire loads (pre-layout, predictive ASAP7 models). "Model" means the project's
Python link model, and "RTL" the logic in Verilator or Icarus. No analog figure is extracted from
a layout. "Extracted" marks the logic's figures, timed with the parasitics of its routed layout
(Logic layout, below). A short transient proves no low error rate, so the bit counts are printed
beside the errors.

The CI run holds the ring cell scaled for matching and the lane's supply pins by domain. Its
figures, CPU aside, are those of the release run on the same commit. The lane's errors, eyes
and power by domain are also those of the clean-clone run on commit 0e95e08. That run's ring and
training figures differ slightly (fine codes by up to 2 LSB, the model's budgets and jitter
tolerance by a few per cent), because a 0 V source then fed the ring's supply in every ring deck;
it is now kept to the dco bench's one power run.

Each lane and each model bench run starts with the same training: block runs of the corner's front
end (AC response over the 32 CTLE codes, DC transfer for the limiter), the clock ring (bands 0, 8,
16, 24 and 31 and the two that bracket 1.6 GHz at mid fine, the other bands from a cubic in 1/f,
and five fine codes stepped in one run at the nearer band, each timed two periods after its step,
with the sixteen phases) and sixteen seeded samplers make the model's export, and the logic
(`lw_digital`, verilated) runs fcal and the CTLE search on it through its registers at 0 and +-100
ppm. A ring that does not oscillate, bands that do not reach 1.6 GHz, or a fine line that does not
rise or lies more than 4 LSB from its band's own run at mid fine, make a training that never locks
(`lock_us` 1000). The ring runs start from the ring's operating point with the kick held low; the
`dco_start` bench shows that the ring leaves power-up and its latch with the kick at every corner.

The lane then starts the transistor deck from the trained codes, in phase with the data as a
trained loop leaves it: a 7.5 ns run of the same deck, which also picks the operating-point
setting, finds the channel's delay from the 19 bits that have arrived and the data samplers' clock
edges before the loop's release, and the driver's start moves by less than one UI so that the data
samplers decide at the bits' centres. The delay is searched from 0.5 ns before to 1.5 ns after
the bulk delay of the line in use, and on a longer line or at a longer UI the alignment run and
the release move later so that 19 bits still arrive (`benches/lane.py`, `Line`). A closed eye
prints a width of 0 beside the errors and bits, with no model error against it. The lane also
prints where the loop holds the centre samplers against the centre of the eye over the compared
bits (`lock_offset_ui`, later > 0). The loop is released at 6 ns from the training's locked fine
code at the registers' tracking gains (Kp 2 LSB, Ki 1/16 LSB, no gear). Comparison starts at the
first of the first two updates after release from which the phase measured at the ck0 edges stays
within +-0.1 UI of its drift line over the 127 compared words, and the lane fails when neither
does. Every lane run so far has compared from the first update. The chip's acquisition from half a UI at the
registers' reset gains runs on transistors outside CI (`make acquire`, `doc/acquisition.rst`).

### Clock ring range and start

The ring's fine code is 9 bits (0..511, mid 256, about 0.04 % of f a code), so that after
training at one end of 0 to 85 C the loop can follow the ring's drift to the other end without a
band change. The ring is bistable (it can hold a common-mode latch), so the logic pulses the ring's
`kick` at power-up, releases the ck0 domains' resets three refclk cycles after the kick ends, and
kicks again when fcal sees no ck0 edge before it reports a dead ring (`doc/interfaces.rst`,
`lw_digital`).

### Offset trim

The CTLE and buffer are DC-coupled, so their threshold mismatch reaches the samplers as 9-23 mV
sigma of offset at the sampler bus (32 seeds, the table above), four times the samplers' own.
`lw_offset_dac` sinks up to 63 steps of one bias-mirror fin (1.26-1.60 mV at the bus) from one
side of the buffer's output, `lw_in_short` shorts the CTLE's inputs, and `lw_trim` in the logic
steps the code against the data samplers' vote until its sign turns. The firmware runs the trim
with the host's transmitter at electrical idle before the CTLE search and again at the code the
search chose, because the offset at the bus depends on the code: a trim at code 16 left
4.4 mV sigma at code 12 (Design failures, "Offset trim"). Trimmed at the code in use, 0.83-1.13 mV
sigma is left at codes 0, 12 and 26 at every corner (row `frontend_trimmed_offset`, at most 2 mV:
with the samplers' 3.45 mV it keeps the 4 mV offset sigma of the design target), and the model's
voltage budget takes the trimmed figure at the trained code. The fault `offset_trim_sign` steers
the DAC's switches to the wrong outputs: the trim then runs to the end of its range and the row
reads 99-113 mV at the three corners (the CI run's fault stage, schematic).

### Training firmware

`fw/lw_train.cpp` is the training firmware, C++17 built with g++ (`make fw`, warnings as errors, no
-march). It reaches the IP only through five callbacks that a host supplies: a register read, a
register write, a wait counted in refclk cycles, the IP's power-on reset, and a request that the
host's transmitter hold electrical idle or send again. Its `train()` runs the power-up sequence
through the register block: the reset and a check of the ID register, the loop gains, gear, count
windows, time-out and relock wait (written only where they differ from the register's value), fcal,
the front end's offset trim, the loop's release, the CTLE search, the offset trim again at the
searched code (the loop held, then released and relocked), a lock check of one 8192-bit PRBS7 window
that must read no error, and the read-back of codes and counts. Each trim runs with the transmitter
idle, the CTLE's inputs shorted by the IP's switch, and the data samplers' vote stepping the DAC's
code until its sign turns. Each failure returns one error code and the step it failed in, and the
firmware then holds the loop (CTRL 0), so gains and start code may be written again; codes that fcal
or the search did not load stay as they were. Writes out of a field's range, to a read-only
register, or to the loop's registers while the loop runs are refused and write nothing. The logic's
harness (`tb/logic_harness.cpp`) trains through the same firmware steps, so the `logic`, `model` and
`lane` benches' trainings are the firmware's. The lock time is read at the end of the relock wait
after the second trim, and the firmware's lock check runs inside the 2 us watched after it.

`make fw-test` (run by `make test`, so by CI) builds the firmware into the harness and runs it on
the model's exports of the three corners (`tests/cases/export_{tt,ss,ff}.txt`, written by `make
fw-exports` from the model bench's training, `signoff sim ... model --corner tt,ss,ff` on commit
b57caab, the ring scaled for matching): the whole sequence at -100, 0 and +100 ppm at each corner, fcal's three errors (a ring
that cannot reach 1.6 GHz, a ring that stops inside a count, a ring that never starts), a CTLE
search on an idle line and with a data sampler stuck at 0, loss of lock after training (a noisy
line, a ring that drifts out of the fine range, a ring that stops), the offset trim (front ends of
+30, -45 and +4 mV trimmed to within one step of the data samplers' own offsets and against the
offset's sign, an offset of 120 mV beyond the range, a host that keeps sending a parked line, a ring
that stops during the trim), writes out of range, the firmware's answers to a register file that
never finishes or reads a wrong ID, and the line rates (the rate table against its rules, a rate of
6.25 Gb/s on a ring slowed to 0.6 and of 1.25 Gb/s on a ring sped up to 1.4 of its speed, which
return `rate_out_of_reach` with the loop held, a rate of 7 Gb/s outside the table, and a change
from 12.8 to 6.25 Gb/s on a locked lane at each corner, which trains again with 0 errors). In the
CI run it gave 286 passed, 0 failed in 33 cases (RTL on the model);
every corner and data rate trained to the nearer band and ended its lock check with 0 errors in 8192
bits, 44.36-44.84 us after the reset. `doc/plots/training_trace_tt.png` is the band, fine code, CTLE
code and the data samplers' errors against time of its training at tt and 0 ppm (the CI run's
`make fw-test`, drawn by `make fw-plot` in its clone; the two offset trims are the windows with the
transmitter idle).

### Line rates

Beyond the specification, the lane serves the line rates of the modules it sits in: R = 8 f / m,
with the ring at f and m = 1, 2, 4 or 8 data samplers a bit (RATE register). At m = 1 the lane is
the eighth-rate detector with a slower ring (9.95328 to 12.8 Gb/s). At m > 1 `lw_rate` takes the
bit centres on D<0>, D<m>, ..., the boundaries on the data samplers halfway between, votes on the
data words through registers, one ck0 cycle later than the m = 1 vote, and packs the kept bits into 16-bit
words for the PRBS7 checker, the CTLE search and the offset trim. fcal's target is the ratio
register FCAL_RATIO (5.11 fixed point). The firmware's `train(rate)` takes a rate of its table
(the twelve host rates from 1.25 to 12.8 Gb/s, `kRates`), writes RATE, the ratio, the fine window
and the loop's gains with the loop held after the reset, then trains as `train()` does; a rate
outside the table is `rate_unknown` and a ring that cannot reach the rate's frequency
`rate_out_of_reach`, both with the loop held. The gains come from the model's jitter tolerance at
each rate (`model/lewvane/rates.py`, Kp 3 for a slew margin above 3 at every corner), and
`tests/test_rate_table.py` holds the firmware's table to the model's. The `logic` bench trains at
10.3125, 6.25, 3.125 and 1.25 Gb/s at 0 and +-100 ppm, with an idle line and a stuck centre
sampler at each m > 1; the `model` bench prints the eye, the budgets and the jitter tolerance at
those rates at every corner (rows `r10g3125_jtol` and the like); the firmware tests cover the rate
table, a rate out of reach and a rate change while locked. The modes, their gains, reach and lock
times are in the datasheet (Line rates). The `dco` bench prints the ring's reach with 5 % of the
fine range to spare over 0..85 C at every corner (row `ring_reach_10g3125`).

Two more transistor lanes run at tt outside CI (`make lane-rates`), because CI is already over
its CPU budget (CPU time, below): 10.3125 Gb/s at m = 1, trained by the logic at that rate on the
model, and 6.4 Gb/s at m = 2 on the 12.8 Gb/s training's ring and codes, with `lw_rate`'s vote in
the co-simulation. Both run at the rate table's tracking gains (Kp 3, Ki 24/256). The 6.4 Gb/s
lane compares 508 bits (127 words of four kept bits), so `signoff sim` reports the rows
`prbs_bits_typical` and `prbs_bits`, which hold 1016 bits at 12.8 Gb/s, as missed for that run
and `make` stops with an error after it. The loss-margin runs (`make lane-loss`) put the lane at
12.8 Gb/s on the bench line lengthened to 18 and 20 dB at 6.4 GHz, trained on the model of that
line, and release the loop with the acquisition gear so that it settles at its own lock point
before comparison.

| lane at tt (transistors, RTL loop) | 12.8 Gb/s | 10.3125 Gb/s | 6.4 Gb/s, m = 2 | 12.8 Gb/s, 18 dB | 12.8 Gb/s, 20 dB |
|---|---|---|---|---|---|
| run | the clean-clone CI run on commit b98f024 | `make lane_rate_r10g3125` on commit b98f024 | `make lane_rate_r6g4` on commit 4c23101 | `make lane_loss_18` on commit 4c23101 | `make lane_loss_20` on commit 4c23101 |
| PRBS7 bit errors / bits compared | 0 / 1016 | 0 / 1016 | 0 / 508 | 0 / 1016 | 0 / 1016 |
| CTLE code, DCO band (training on the model) | 12, 19 | 11, 8 | 12, 19 | 12, 19 | 12, 19 |
| inner eye at the sampler inputs (mVppd x UI) | 725 x 0.875 | 706 x 0.828 | 765 x 0.922 | 590 x 0.750 | 433 x 0.656 |
| model's pattern eye (mVppd x UI); error against the lane (%) | 756 x 0.875; 4.3, 0.0 | 731 x 0.875; 3.5, 5.7 | 763 x 0.938; 0.3, 1.7 | 650 x 0.813; 10.2, 8.3 | 501 x 0.719; 15.8, 9.5 |
| update at which comparison starts; lock point against the eye's centre (UI) | 0; -0.037 | 0; -0.017 | 0; -0.016 | 31; -0.035 | 32; -0.044 |
| recovered clock phase, pk-pk with drift removed; drift (UI) | 0.091; +0.011 | 0.154; -0.004 | 0.055; -0.004 | 0.127; +0.009 | 0.152; +0.020 |
| loop latency, median (ns) | 3.20 | 3.95 | 3.82 | 3.20 | 3.20 |
| lane supply energy (pJ/bit); power (mW) | 0.389; 4.97 | 0.476; 4.91 | 0.776; 4.97 | 0.388; 4.97 | 0.388; 4.97 |
| power by domain: front end; clock; samplers; retimer and detector (mW) | 3.35; 1.46; 0.117; 0.044 | 3.34; 1.43; 0.096; 0.039 | 3.35; 1.46; 0.117; 0.040 | 3.35; 1.46; 0.116; 0.044 | 3.34; 1.46; 0.116; 0.044 |
| training CPU (s); alignment run and lane run CPU (s); CPU s a simulated bit | 181; 1286; 1.03 | 213; 2132; 1.74 | 211; 1606; 2.52 | 207; 2499; 1.24 | 215; 2571; 1.27 |

The 6.4 Gb/s lane's latency is one ck0 cycle (0.625 ns) longer than at 12.8 Gb/s, because
`lw_rate` votes on registered counts. The loss-margin runs simulate 48 updates of settling (the
gear's 32 and 16 more) before the 127 compared words; at 20 dB the gear's 32 updates left the
phase 0.147 UI from the alignment's centre, within the settling band from there on. The runs
on commit 4c23101 stand for the later commits: b98f024 changed only the lane's stop time
(whole ps) and a printed label. The four runs ran side by side, each in one ngspice thread after
its training.

### Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. The `wires` bench
runs the front end and clock path of `lw_rx` twice at each corner behind the bench driver and
channel with PRBS7: once with the corner's wire load (cwire 0.15 fF) and once with cwire exactly
doubled, so that every wire load and the sampler bus's route (100 wire loads a leg) double with
it. The retimer and detector, which neither figure reads, are replaced by the loads that the dco
bench's phase runs put in their place. The CTLE code, band and fine code are the trained codes of
`tests/cases/trained_codes.txt`, written by `make trained-codes` from `signoff sim` lane runs at
tt, ss and ff on commit b57caab (the ring scaled for matching), and held as static levels, so the ring free-runs at its
trained code. The eye is the lane's measure at the sampler inputs over one PRBS7 period from the
sixteenth bit on. The phase spacing is the dco bench's phase run with its seed 8 (the worst seed
at every corner) at the trained code, at each load, each phase averaged over 16 settled periods.
Short ring runs with the training's loads at fine 0, the trained code and 511 give the 1.6 GHz
code and its fine spare at the trained band. The temperature spare is the dco bench's figure
taken at each load: the band fcal keeps at that load, the five-code fine sweep there, and a
mid-fine and a near-code run at the other end of 0 to 85 C.

| wires figure (transistors) | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
|---|---|---|---|---|---|---|
| inner eye at the sampler inputs over one PRBS7 period (mVppd) | 729.9 | 698.6 | 758.7 | 720.2 | 606.7 | 577.5 |
| eye width (UI), 1/64 UI grid | 0.875 | 0.875 | 0.875 | 0.891 | 0.797 | 0.797 |
| worst phase error at the sampler clock pins, seed 8, settled (ps) | 3.261 | 3.264 | 2.861 | 2.862 | 3.937 | 3.946 |
| ring frequency at the trained code (MHz) | 1600.2 | 1573.3 | 1599.7 | 1573.0 | 1599.6 | 1568.8 |
| 1.6 GHz fine code at the trained band; fine spare (%) | 246.9; 48.2 | 288.7; 43.4 | 253.2; 49.4 | 306.5; 39.9 | 264.8; 48.1 | 308.5; 39.6 |
| band fcal keeps at the load | 19 | 20 | 24 | 25 | 15 | 16 |
| temperature spare after training at the band fcal keeps at the load (%) | 30.95 | 29.94 | 35.07 | 36.25 | 12.33 | 10.89 |

| shift with doubled wire loads (transistors) | tt | ss | ff |
|---|---|---|---|
| eye width loss (%), 1/64 UI grid | 0.00 | -1.79 (wider) | 0.00 |
| eye height shift (%) | -4.28 | -5.08 | -4.80 |
| phase error shift, seed 8, settled (ps) | +0.003 | +0.002 | +0.009 |
| ring frequency shift at the trained code (%) | -1.68 | -1.67 | -1.92 |
| bench CPU (s); of it the temperature spare | 929; 261 | 906; 262 | 1040; 207 |

Figures from the `wires` bench in the CI run (transistors). Doubling every wire load lowers the
eye by 4.3-5.1 % and leaves its width, moves the settled seeded phase spacing by at most 0.01 ps
and slows the ring by 1.7-1.9 % at the trained code; the scaled ring's own capacitance makes the
wires a smaller share of its load than before the scaling (2.2-4.0 %). At the trained band the
1.6 GHz code moves from 247-265 to 289-309 of 511, leaving 39.6-43.4 % of the fine range. fcal
keeps the next faster band at the doubled load, so after training the code lands near mid fine
again, and the temperature spare at 2x is 29.9, 36.3 and 10.9 % against 31.0, 35.1 and 12.3 % at
1x (at 1x the dco bench's own figures).

`make wires-sweep` runs the same bench at tt with the wire loads scaled by 1, 1.5, 2 and 3 (a
run of 2026-12-22 on commit 3b7ff16, on the ring before its scaling, transistors, 693 CPU s; not
run again on the scaled ring):

| wire-load scale at tt | 1 | 1.5 | 2 | 3 |
|---|---|---|---|---|
| eye height (mVppd); width (UI) | 739.6; 0.875 | 721.1; 0.875 | 709.4; 0.875 | 669.4; 0.859 |
| ring frequency at the trained code (MHz) | 1599.1 | 1573.6 | 1549.9 | 1506.3 |
| 1.6 GHz fine code at band 19; spare (%) | 247.9; 48.4 | 286.7; 43.8 | 324.3; 36.5 | 396.3; 22.4 |
| worst phase error, seed 8 (ps) | 4.432 | 4.424 | 4.448 | 4.427 |

### Logic layout

`lw_digital` goes through the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`, platform asap7)
by `flow/config.mk` and `flow/lw_digital.sdc`, which `benches/flow.py` (`make flow`) runs with its
work folder inside the run folder. The flow uses the kit's low-threshold cells like the lane's
kit cells, reads the RTL through read_slang, synthesises at the slow corner (CORNER = WC), repairs
placement, the clock tree and routing at the slow and fast corners in one session (CORNERS slow
fast from the WC and BC NLDM lists) with a hold margin of 15 ps, maps the adders with abc rather
than the kit's full-adder cells, and routes in detail at 45 % core utilisation. The bench then
times the final database with the flow's extracted parasitics in one OpenROAD session for each
corner, with that corner's constraints, propagated clocks and a 5 % derate early and late on
cells and nets. The kit's SS Liberty is characterised at 0.63 V and 100 C and its FF
Liberty at 0.77 V and 0 C, beyond the lane's ss and ff corners (0.665 V and 85 C, 0.735 V and
0 C), while the detector's delays in the SDC come from the lane's own corners.

The SDC is in ps and fF. ck0 is 625 ps and refclk 10 ns. The 800 MHz half of the ck0 domain is an
enable on ck0 (`lw_demux`'s ck2), so its paths are timed at the full ck0 period. d, up and dn
carry `lw_tdet`'s simulated clock-to-output as input delays against the ck0 port (the `tdet`
bench in the clean-clone CI run on commit f04c389: 25.74-47.37 ps at ss, 11.70-23.05 ps at ff;
the flow repairs against the envelope of the two). The detector's flops sit on the same ck0 net
as the port, so the port's edge launches the words while the logic's own clock tree delays their
capture: the hold race of design review S3. The fine code, band, CTLE code and kick drive the
kit's BUFx4 cells ahead of the DACs and switches (4.06 fF each, the buffer's delay of 16-31 ps as
the outside part), the register port is timed on refclk, and the reset is asynchronous with a
bounded release. Every crossing between ck0 and refclk is named in the SDC with a bound and no
hold check, and the bench fails when a crossing path has no bound.

| logic layout figure (RTL through the flow, extracted, kit Liberty) | slow (SS) | fast (FF) |
|---|---|---|
| worst setup slack, 5 % derate (ps) | 35.22 | 307.43 |
| worst hold slack, 5 % derate (ps) | 34.85 | 15.86 |
| ck0 clock tree, least to greatest latency at the registers (ps) | 87.1-118.3 | 56.3-78.9 |

Detailed routing left 0 violations; the logic, with the offset trim's `lw_trim`, has 6,591 cells
in 919.3 um2 of cells on a 2,297.5 um2 die, and draws 4.80 mW at TT at 12.8 Gb/s with d, up and
dn at an activity of 0.5 a ck0 cycle and the other inputs at 0.1 (0.375 pJ/bit; it is a line of
its own in the lane table). Every cell is padded by one site on each side in placement, which cut
the router's pin-access and clash work ("The flow's CPU time: attempts"). The flow closes
setup at the slow corner because the loop's vote counts each word with sorting networks of AND
and OR gates and registers the older word's count as that word arrives, the loop filter
registers its gear, its gains and both outcomes of a step on the cycle between updates, and the
flow repairs setup to a margin of 30 ps before routing, with every update on the same ck0 edge
as before (design failures, "Logic layout"; "Setup slack of the routed logic: attempts").
Figures from the `flow` bench in the clean-clone CI run. `doc/plots/flow_layout.png` is the routed
layout (Plots, below). The fault `flow_hold` writes the flow's hold margin with the wrong sign,
so hold repair stops 15 ps short. It is judged by `flow_cts_hold_slack` on the `flow_cts` bench
(`benches/flow_cts.py`), which runs the same flow only to clock-tree synthesis, where the flow
repairs hold, and times that database at SS and FF on the platform's wire RC estimated from
placement: hold slack 35.44 ps at SS and 15.38 ps at FF, setup slack 30.09 and 295.28 ps
(placement-estimated, `flow_cts` in the CI run, 123 s of wall and 119 CPU s for its flow).

### Plots

| plot | what it shows | run | kind |
|---|---|---|---|
| `doc/plots/channel_loss.png` | SDD21 of the bench channel, the scikit-rf line and its ladder netlist in ngspice | `make plots` on commit e07247a | model and ladder netlist |
| `doc/plots/lane_eye_tt.png`, `doc/plots/lane_eye_ss.png` | the eye at the sampler inputs over the compared bits | the CI run | transistors |
| `doc/plots/lane_phase_tt.png` | the recovered clock's phase against the data from release on | the CI run | transistors |
| `doc/plots/lane_eye_20db.png`, `doc/plots/lane_phase_20db.png` | the eye at the sampler inputs and the ck0 phase from release on, the bench line at 20 dB at 6.4 GHz | `make lane_loss_20` on commit 4c23101, copied with `model/lewvane/plots.py` | transistors |
| `doc/plots/bathtub_tt.png` | the statistical bathtub at the trained code | the CI run | model |
| `doc/plots/jtol_tt.png` | the sinusoidal jitter tolerance from 0.2 to 100 MHz with 1.12 ps rms of random jitter | the CI run | model estimate |
| `doc/plots/training_trace_tt.png` | the firmware's training at tt and 0 ppm (Training firmware, above) | the CI run's `make fw-test`, drawn by `make fw-plot` | RTL on the model |
| `doc/plots/flow_layout.png` | the logic's routed layout, metal 2 to 7 over the cell rows | the CI run | RTL through the flow, extracted |
| `doc/plots/acquisition_phase_tt.png`, `doc/plots/acquisition_phase_ss.png` | the ck0 phase from release on, with the update at which comparison starts | the two `make acquire` runs of commit 1bf303e, on the ring before its scaling (Acquisition on transistors); not run again | transistors |

`make plots`, `make fw-plot` and `make flow_plot` write each plot into `doc/plots` with a band below
it that names the run, given as `PLOT_RUN` (for example `make plots PLOT_RUN="clean-clone CI run on
commit abc1234"`), followed by model, transistors or extracted. Without `PLOT_RUN` the three targets
fail. `make plots` and `make flow_plot` copy from the newest runs under `build/signoff`, so
`PLOT_RUN` must name the run that made them. `make fw-plot` draws the trace of the last `make
fw-test`, and `make plots` draws the channel's loss itself, named by the commit it runs on. No
target copies the acquisition plots, which were copied before the band was added and carry no
run name of their own. The other plots were drawn in the CI run's clone by `make plots`, `make
fw-plot` and `make flow_plot` with `PLOT_RUN="clean-clone CI run on commit e07247a"`.

## Release run

`signoff run signoff/lewvane.toml --release` was run on commit fc1fa8c (2026-12-23, a clean clone
beside a read-only copy of ../shared, 8 cores, 3,567 s of wall, 21,982 + 219 CPU s). Its verdict
was **SIGNOFF PASS**: the lock matched, the spec stage met all 31 items at every corner that each
judges (2,954 s), and the fault stage caught all six planted faults (613 s):

| fault | caught by | figure with the fault planted (schematic unless said) |
|---|---|---|
| `ctle_r0_value` | `ctle_boost_high` | 11.80 dB at ss 85 C, 12.84 dB at ss 0 C (at least 16) |
| `updn_swap` | `logic_bench` | 41 failed checks (RTL on the model) |
| `offset_trim_sign` | `frontend_trimmed_offset` | 99.4 to 113.2 mV (at most 2) |
| `fine_dac_bits` | `temp_spare_pct` | -35.6 to -204.3 % (at least 5) |
| `fine_dac_bits_training` | `training_lock` | 1000 us, no lock, at every corner (RTL on the model) |
| `flow_hold` | `flow_hold_slack` | -11.68 ps (extracted) |

Every figure of the release run equals the CI run's, CPU aside, but the dco bench's phase errors
and the lane's median latency (Results, above). Since commit 8d88763 the `flow_hold` fault is
judged by `flow_cts_hold_slack` on the flow to clock-tree synthesis, which read -14.89 ps with the
fault planted in the CI run on commit e07247a (placement-estimated). The release followed the ring
cell's scaling, which brought the worst seeded phase error under the 5 ps limit at every corner
(3.93 ps at ff against 5.43 ps before), and the fine DAC faults' decks without the 0 V source on
the ring's supply. The release runs before it ended SIGNOFF FAIL: on commit be1ab8a the phase
spacing at ff and a stale CTLE fault patch, and on commit 4f52484 (stopped in its fault stage)
the ring's start-up run at ss, which failed its operating point under KLU and now falls back to
the sparse solver.

## CPU time

The lane is one transistor transient of 90.4 ns (6 ns before the loop's release, the first update
about 2.3 ns after it, room for one more update of settling, 127 compared words and two more) with
about 1,870 transistors (BSIM-CMG through OSDI), after a 7.5 ns run of the same deck that aligns
the data with the ring and picks the operating-point setting (95.4 and 9 ns up to commit
ebb6dc5). Before them the lane runs the training (block runs and the logic's training
on the model, as the model bench does), a one-sampler run that sets the largest step and a ten-run
bisection of the sampler's aperture. Device evaluation is most of the transient's cost, at about 4.4
Newton iterations a time point. The largest step is 1.4 times the samplers' fastest regeneration
time constant at the corner, at most 4 ps (the bound at ss): longer trapezoidal steps made the time
step collapse ("The lane at the fast corner: attempts"). The lane's CPU a simulated bit (alignment
run included) was 1.03, 0.93 and 1.23 at tt, ss and ff in the CI run (1.30, 1.18 and 1.50 in the
clean-clone run on commit 135c722 the same day, 1.18, 1.07 and 1.43 in the run on commit
fc1fa8c), within the 1.5 aimed at. The figure moves by about 30 % between runs with the machine
and with what runs beside the lane ("The lane's CPU time: attempts").

Each bench's CPU a corner in the CI run, as the bench prints it, and its wall (from its run
folder's first and last file), with the CPU of the run on the sources of commit 1580c0a (on the
machine used until 2026-12-23) for comparison:

| bench in the CI run: CPU (s); wall (s) | tt | ss | ff | CPU on the sources of commit 1580c0a |
|---|---|---|---|---|
| lane bench: training; alignment run and lane run; wall of the bench | 181; 1286; 1893 | 200; 1166; 1804 | 195; 1543; 2247 | 299-311; 1420-1917 |
| model bench (training, budget runs, front-end check and model) | 293; 264 | 291; 264 | 287; 274 | 371-440 |
| dco bench (ring runs, pushing, ring power; the nominal phase run to 14.2 ns and eight seeded ones from its state to 11.7 ns) | 1306; 1025 | 1238; 997 | 1263; 1013 | 1609-1690 |
| dco_start bench (four start-up runs) | 227; 180 | 225; 178 | 225; 177 | 302-326 |
| tdet bench | 76; 90 | 79; 99 | 182; 242 | 88-211 |
| wires bench (two front-end runs, two phase runs, ring runs for the fine and temperature spares) | 849; 784 | 747; 628 | 834; 726 | 906-1040 |
| flow bench, once (its flow on two threads, with the rate logic) | 1350; 1138 | | | 1137 |
| flow_cts bench, once (its flow on two threads) | 119; 129 | | | 145 |

The benches that print no CPU (ctle, sampler, sampler_mc, frontend_offset, logic, reset) ran for at
most 150 s of wall each. The same runs cost about 30 % less CPU in this run than in the run on the
sources of commit 1580c0a (the model bench's training 185-194 CPU s against 254-289), on another
machine: the figures of two runs compare only roughly. The fault stage took 403 s of wall
(fine_dac_bits_training, three model benches one after another, is its longest item); where its
reruns print their CPU, the dco bench under the fine-DAC fault took 201, 131 and 213 CPU s at tt, ss
and ff and the flow to clock-tree synthesis under the hold fault 109 CPU s.

The flow bench runs once: the flow took 1,118 s of wall and 1,350 CPU s on two threads in the CI
run, on the logic with the line rates (6,591 cells against 5,421). Detailed routing is 80-85 % of it
(905 + 53 of 1,126 CPU s in the flow log of the run on commit fc1fa8c). Padding every cell by one
site in placement cut the router's pin access and clashes and brought the flow from 1,235 to 812 CPU
s on the logic before the offset trim ("The flow's CPU time: attempts"). Its fault is judged on the
`flow_cts` bench since commit 8d88763, so the fault stage no longer reruns the routing (638 s of
fault stage in the run on commit fc1fa8c, 403 s in the CI run).

The lanes outside CI (Line rates, above) took, as the bench prints it: 211 CPU s of training and
1,606 of alignment run and lane run at 6.4 Gb/s (638 simulated bits of 156.25 ps, 2.52 CPU s a
bit, the same 90 ns of ring as at 12.8 Gb/s); 213 + 2,132 at 10.3125 Gb/s (1,224 simulated bits, 1.74 CPU s a bit, 110.7 ns of transient); 207 + 2,499 and 215 + 2,571 at
18 and 20 dB (150 ns of transient with the 48 settling updates, 1.24 and 1.27 CPU s a bit).
The 18 dB run took 52 minutes of wall beside the three others.

The dco bench runs two of its phase runs side by side and has a 60-minute time-out, because a
run past the default 30 minutes on a slower machine once failed its rows in the project's CI
(failures, "CI's time"). The dco and wires benches are over the architecture's ceilings (20 and
10 CPU minutes a corner): the phase runs cost about 11.5 CPU s a nanosecond of ring ("CI's CPU
time: attempts").

Only the dco bench's nominal phase run starts cold, with 3 ns of start-up before its 16 periods.
It writes the voltage of every node at its last point, and the eight seeded runs hold their nodes
at those voltages for their operating point (`.ic` without `uic`) and count their periods from
0.5 ns after the restart, so each seeded run is 2.5 ns shorter. The seeded runs therefore wait for
the nominal one, which runs beside the pushing and ring power runs. A seeded run whose operating
point fails from that state runs again from its cold start, and the bench says so. The wires
bench's phase runs start cold.

CI runs every bench's corners side by side, then the faults, each of which reruns its bench at
every corner. The clean-clone runs below were made with an empty HOME (`bash .ci/run`, CI=true, 8
cores, a fresh clone beside a read-only copy of ../shared). The CI run ran the firmware's tests
(286 passed, 0 failed) and pytest (614 passed) before `signoff run`, whose spec stage met all 44
items (31 before the `flow_cts` row and the line rates' model rows) and whose fault stage caught
all six faults, and ended SIGNOFF PASS, as did the runs on the sources of commit 1580c0a and on
commit fc1fa8c. The run on commit 135c722 ended SIGNOFF FAIL on `flow_setup_slack` (-17.81 ps at
SS; failures, "Line rates"), and the run on commit 1580c0a was stopped after the dco bench and
the flow passed their time-outs (failures, "CI's time"); neither counts. The runs before it
ended SIGNOFF OPEN (the phase spacing at ff pending) or, on commit 0e95e08, SIGNOFF FAIL (two
faults crashed instead of failing their rows; failures, "Lane integration").

| clean-clone run | wall (s) | CPU, user + system (s) | tests (s) | spec stage (s) | faults (s) |
|---|---|---|---|---|---|
| commit 3273698 (2026-12-21) | 3541 (59 minutes) | 14,338 + 70 | 39 | 3079 | 417 |
| commit 20f8e4d (2026-12-21) | 2522 (42 minutes) | 10,738 + 58 | 35 | 2182 | 298 |
| commit 132c56d (2026-12-22) | 2475 (41 minutes) | 10,528 + 54 | 28 | 2135 | 306 |
| commit 16ffab4 (2026-12-22) | 2407 (40 minutes) | 10,069 + 53 | 26 | 2062 | 315 |
| commit f04c389 (2026-12-22) | 2407 (40 minutes) | 9,987 + 51 | 27 | 2101 | 275 |
| commit 390a9b2 (2026-12-22, with the flow and wires benches) | 2794 (47 minutes) | 13,953 + 187 | 23 | 2185 | 582 |
| commit 02816bf (2026-12-22) | 2808 (47 minutes) | 13,238 + 185 | 23 | 2153 | 627 |
| commit f7366b9 (2026-12-22) | 2516 (42 minutes) | 12,230 + 174 | 25 | 1904 | 582 |
| commit 3769fa0 (2026-12-22, the firmware and the datasheet) | 2810 (47 minutes) | 13,274 + 198 | 31 | 2124 | 626 |
| commit dd0bcfb (2026-12-22, the harness's last cases on the firmware's steps) | 3051 (51 minutes) | 14,902 + 202 | 26 | 2377 | 624 |
| commit 0a5ed48 (2026-12-22, offset trim, settled phases) | 3567 (59 minutes) | 21,873 + 231 | 58 | 2801 | 708 |
| commit dd94e10 (2026-12-22, the dco bench's runs three at a time) | 3778 (63 minutes) | 22,126 + 239 | 47 | 3041 | 676 |
| commit 33fae5b (2026-12-23, the dco bench two at a time, with its 40-minute time-out) | 3531 (59 minutes) | 21,600 + 226 | 47 | 2875 | 587 |
| commit 08cf4da (2026-12-23, the ring before its scaling) | 3217 (54 minutes) | 19,208 + 205 | 39 | 2613 | 549 |
| commit 0e95e08 (2026-12-23, the ring scaled, power by domain) | 3702 (62 minutes) | 20,664 + 199 | not recorded | 2472 | 1171 |
| commit fc1fa8c (2026-12-23, release run, `signoff run --release` alone) | 3567 (59 minutes) | 21,982 + 219 | none | 2954 | 613 |
| commit fc1fa8c (2026-12-23) | 3363 (56 minutes) | 19,883 + 215 | 63 (wall less the two stages) | 2663 | 638 |
| the sources of commit 1580c0a (2026-12-24, on the machine used until 2026-12-23; its commit 06bc475 was not kept: the lane's lead-in, the seeded phase runs' warm start, the hold fault on the flow to clock-tree synthesis) | 3209 (53 minutes) | 19,623 + 190 | 73 (wall less the two stages) | 2714 | 422 |
| commit 1580c0a (2026-12-24, another machine, other work beside it; stopped in the fault stage, not counted) | over 4,912 | not recorded | not recorded | 4912 | stopped |
| commit 135c722 (2026-12-24, the line rates; SIGNOFF FAIL, `flow_setup_slack`) | 3253 (54 minutes) | 20,325 + 214 | 96 (wall less the two stages) | 2763 | 394 |
| commit e07247a (2026-12-24, "the CI run": the vote's sorting networks, the flow's setup margin) | 2714 (45 minutes) | 16,028 + 191 | 63 (wall less the two stages) | 2248 | 403 |
| commit b98f024 (2026-12-24, the ring's reach, the lane's line table; `make lane-rates` and `lane-loss` beside it, up to four ngspice threads more) | 3958 (66 minutes) | 22,501 + 238 | 77 (wall less the two stages) | 3358 | 523 |

The run on commit b98f024 repeated every figure of the CI run (a diff of every `name = value` line
of every bench), printed the new ones (the ring's reach, `lock_offset_ui`), and met the new row
`ring_reach_10g3125` at every corner. Its CPU and wall are those of a loaded machine: the two
loss-margin lanes ran beside it for its first 16 minutes and the 10.3125 Gb/s lane for its first 56 (the lanes' CPU a bit read 1.49, 1.30
and 1.69, the flow 1,666 CPU s), so it stands for the work's CPU only roughly.

The CI run's 16,219 CPU s and 45 minutes are over the architecture's revised CI budget of 14,000
CPU s and 30 minutes of wall on 8 cores (Lewvane architecture, section 5), and its ff lane bench
took 37 minutes against 25. The ff lane bench is the longest chain of the spec stage (2,247 s of
wall, 1,543 CPU s of alignment run and lane run), then the fault stage (403 s); the 1016 compared
bits alone are 79.4 ns of one ngspice thread. The lanes took 1,166-1,543 CPU s against 1,420-1,917
in the run on the sources of commit 1580c0a, with the same runs. On a two-core machine the same
work would take about 2.3 hours, an estimate from the CPU table (16,219 CPU s over two cores),
since the longest chain is far shorter than half the CPU. It stands on the pending list
(`own:ci_cpu`), with the attempts in "CI's CPU time: attempts".

## Documents

The user's reference is the datasheet, `doc/datasheet.rst`: pins, registers, the training
sequence and its firmware, operating conditions, the performance at tt, ss and ff with the run
behind every figure, and what is not met. The lane level is `spice/lw_rx.sp`. The conventions
that join the blocks are in `doc/interfaces.rst` and the logic's registers in
`doc/registers.rst`. The reviews of the plan and of the first lane are in
`doc/design_review.rst`, the design failures met in `doc/failures.rst`, the block benches at
crossed corners (run outside CI) in `doc/crossed_corners.rst`, the chip's acquisition on
transistors in `doc/acquisition.rst`, and the recorded attempts at unmet figures in
`doc/attempts/`.
