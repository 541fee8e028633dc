# Lewvane

Lewvane is receive-side clock and data recovery IP for the host-facing electrical side of an optical
module. It recovers 12.8 Gb/s NRZ from a board trace and connector, on ASAP7 low-threshold FinFETs
at 0.7 V. Its defining technique is an eighth-rate bang-bang phase detector: sixteen StrongARM
samplers with SR latches on sixteen phases of a 1.6 GHz ring DCO, eight on data centres and eight on
edges, whose transition detector emits UP and DN to a second-order digital loop filter. Three
source-degenerated CTLE stages and a gain buffer sit ahead of the samplers. This is a pre-layout
design on predictive models. Every analog block is a hand-written transistor schematic with
estimated wire loads, and the logic is SystemVerilog.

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

    make lane    # the whole transistor lane at the typical corner (about an hour)
    make test    # the firmware's tests, pytest, then signoff run (what CI's .ci/run calls)

`make test` runs the firmware's tests (`make fw-test`), `pytest` on `tests/` and `signoff run
signoff/lewvane.toml` (every bench at the tt, ss and ff corners), then prints `signoff/pending`, the
list of every unmet row and every part not built yet. The last line of `signoff run` is its verdict,
and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands on the
pending list. Lewvane is not signed off: the clean-clone CI run on commit 08cf4da ended SIGNOFF
OPEN, and the last clean-clone run, on commit 0e95e08, ended SIGNOFF FAIL (see Latest runs).

## Results

### Latest runs (the ring scaled for matching, power by domain)

The clock ring's cell is now built at twice the fins, capacitance and current that the frequency
needs, so the sampling phases match better, and ``lw_rx`` has one supply pin a domain. The
clean-clone `.ci/run` on commit 0e95e08 (2026-12-23, an empty HOME, 8 cores, 3,702 s of wall,
20,664 + 199 CPU s) met all 31 spec items in 2,472 s, but its fault stage (1,171 s) did not catch
the two `fine_dac_bits` faults: with the fine DAC's slip planted, the training's fine run collapsed
at tt and the dco bench's 85 C run found no period, so the runs crashed instead of failing their
rows, and the run ended **SIGNOFF FAIL**. Commit 0d98487 keeps the 0 V source on the ring's supply
to the dco bench's one power run, which restores every other ring deck as it was when the
faults were caught. No full clean-clone run was made on it in this session; the fault stage alone
was started (`signoff run --only faults` in a clean clone of commit 0d98487). Before it ended,
its two `fine_dac_bits` reruns had printed failing rows at every corner: `temp_spare_pct` -181.3,
-204.3 and -35.6 % and `lock_us` 1000 (no lock, the fine line 327-506 LSB off its band's run). Figures of the run
on commit 0e95e08 (transistors, schematic, unless said):

| figure | tt | ss | ff |
|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 1016 | 0 / 1016 | 0 / 1016 |
| inner eye at the sampler inputs (mVppd x UI) | 725 x 0.875 | 758 x 0.875 | 592 x 0.797 |
| lane supply energy (pJ/bit) | 0.389 | 0.346 | 0.442 |
| power by domain, front end; clock; samplers; retimer and detector (mW) | 3.35; 1.46; 0.117; 0.044 | 2.97; 1.31; 0.103; 0.045 | 3.67; 1.80; 0.138; 0.048 |
| ring with its fine DAC at the 1.6 GHz code (mW), 0.79/0.77/0.82 before the scaling | 1.07 | 1.03 | 1.11 |
| phase error at the sampler clock pins, worst of 8 seeds, settled (ps; seed) | 3.26; 8 | 2.86; 8 | 3.94; 8 |
| DCO band, 1.6 GHz fine code; fine spare; temperature spare (%) | 19, 247.9; 48.4; 30.4 | 24, 254.0; 49.6; 34.7 | 15, 265.3; 48.0; 12.3 |
| lane CPU s a simulated bit; lane bench CPU (s) | 1.09; 1455 | 1.00; 1335 | 1.30; 1741 |

The ring figures were taken with the 0 V source on the ring's supply in every ring deck (commit
0e95e08); commit 0d98487 removes it from all but the power run, and the `dco` bench's runs on the
netlists without it (signoff sim on commit b57caab, before the power run was added) read 3.26,
2.86 and 3.93 ps, 1.6 GHz at fine 245.7, 254.4 and 265.5 (Phase spacing of the sampling clocks:
attempts, attempt 7). The tables below are from the earlier CI run on commit 08cf4da, on the
ring before its scaling, and are kept until a clean-clone run on the present commit replaces them.

### The CI run on commit 08cf4da

Every figure below comes from the clean-clone `.ci/run` on commit 08cf4da (2026-12-23, an empty
HOME, 8 cores), called "the CI run", unless a row names another run.

| lane figure | tt | ss | ff | from |
|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 1016 | 0 / 1016 | 0 / 1016 | transistors |
| inner eye at the sampler inputs over the compared bits (mVppd x UI) | 725 x 0.875 | 758 x 0.875 | 592 x 0.797 | transistors |
| eye about 0 V where the data samplers take their input (mVppd); sampler aperture (ps) | 688; 7.7 | 720; 10.1 | 587; 6.0 | transistors |
| model's pattern eye at the trained code (mVppd x UI); error against the lane (%) | 756 x 0.875; 4.3, 0.0 | 783 x 0.844; 3.2, 3.6 | 630 x 0.813; 6.4, 2.0 | model against transistors |
| lane supply energy over the compared bits (pJ/bit) | 0.367 | 0.325 | 0.420 | transistors |
| logic power at 12.8 Gb/s, routed, kit TT Liberty (mW); per bit (pJ/bit) | 5.38; 0.420 | not run | not run | RTL through the flow, extracted |
| lane and logic together (pJ/bit) | 0.788 | | | transistors and extracted logic |
| update at which comparison starts (of 0..4); phase there against the bits' centres (UI) | 0; -0.027 | 0; +0.003 | 0; +0.007 | transistors (RTL loop) |
| recovered clock phase over the compared words, pk-pk with drift removed; drift (UI) | 0.075; +0.011 | 0.058; -0.022 | 0.104; -0.032 | transistors (RTL loop) |
| the harness's tracking swing at the same gains (UIpp) | 0.124 | 0.104 | 0.131 | RTL on the model |
| loop latency, first sample to fine code, median / greatest (ns) | 3.20 / 3.20 | 3.22 / 3.22 | 3.19 / 3.20 | transistors (RTL loop) |
| training's locked integrator (the lane's start); the model ring's 1.6 GHz code; the lane's mean fine code over the compared words (9-bit LSB) | 247; 246.57; 245.67 | 286; 285.41; 288.11 | 260; 259.89; 261.94 | model (training) and transistors |
| CTLE code, DCO band (training by the logic on the model) | 12, 19 | 12, 23 | 12, 16 | RTL on the model of transistor block runs |
| samplers' regeneration time constant; largest step (ps) | 2.65; 3.71 | 4.77; 4.00 | 2.16; 3.02 | transistors |
| lane's training CPU (s); alignment run and deck CPU (s); CPU s a simulated bit | 212; 1540; 1.15 | 193; 1383; 1.04 | 238; 1881; 1.41 |  |

| model bench figure | tt | ss | ff | from |
|---|---|---|---|---|
| training: reset to lock, worst of 0 and +-100 ppm, both offset trims included (us); failed checks | 48.43; 0 | 48.66; 0 | 48.43; 0 | RTL on the model |
| trained band, fcal's fine, locked fine, CTLE code | 19, 246, 246.94, 12 | 23, 284, 286.06, 12 | 16, 259, 260.13, 12 | RTL on the model |
| offset trim for a front end of +20 mV at the bus: code; offset left (mV) | -14; -0.02 | -14; -0.02 | -14; -0.02 | RTL on the model |
| model eye at the trained code, limited model (mVppd x UI) | 756 x 0.875 | 783 x 0.844 | 630 x 0.813 | model |
| statistical eye height (mV); bathtub width at 1e-12 (UI) | 742; 0.719 | 770; 0.680 | 615; 0.641 | model |
| sampler offset sigma, 16 seeds; front-end offset sigma at the trained code untrimmed, trimmed, 8 seeds (mV) | 3.41; 17.1, 1.15 | 3.45; 13.2, 0.98 | 3.31; 17.6, 0.91 | transistors, seeded |
| voltage budget margin with the trimmed offset (mV); timing budget margin (ps), every term printed with its source | 316.4; 17.1 | 310.3; 14.2 | 216.1; 11.7 | model |
| harness's tracking swing after training (UIpp), the budget's dither | 0.124 | 0.104 | 0.131 | RTL on the model |
| DCO supply pushing at the trained code (% of f a mV) | 0.0134 | 0.0451 | 0.0119 | transistors |
| model's eye against the transistor front end: error at the trained code (%) | 3.0 | 2.2 | 4.3 | model against transistors |
| sinusoidal jitter tolerance at 2 MHz (UIpp) | 3.94 | 3.19 | 4.00 | model estimate |
| model bench CPU (s); of it the training | 335; 222 | 334; 206 | 376; 265 |  |

| block figure | tt | ss | ff | from |
|---|---|---|---|---|
| DCO band and 1.6 GHz fine code (0..511); fine spare (%) | 19, 248.3; 48.5 | 23, 285.8; 44.0 | 16, 260.4; 48.9 | transistors |
| fine range (% of f); mean fine LSB (MHz, % of f); band step between the two bands fcal compares (%) | 24.3; 0.677, 0.042; 2.05 | 19.7; 0.553, 0.035; 2.49 | 27.1; 0.743, 0.046; 2.03 | transistors |
| ring drift at mid fine to the other end of 0 to 85 C (% of f; codes) | 0 C -1.20, +27.1; 85 C +2.78, -68.5 | 0 C -1.32; +29.5 | 85 C +7.20; -159.6 | transistors |
| temperature spare after training, the worse placement (% of the fine range) | 31.0 | 35.9 | 13.7 | transistors |
| f(band 31, fine 511) (MHz); header V_DS there (V), at 0 C and 85 C | 2282, 0.238; 2334, 0.247 | 2071, 0.173; 2066, 0.180 | 2421, 0.299; 2522, 0.312 | transistors |
| ring start after the kick's release, worst of power-up at band 0 fine 0 and band 31 fine 511 and of release from the latch (ns) | 0.756 | 0.927 | 0.735 | transistors, seeded |
| phase error at the sampler clock pins, worst of 8 seeds, each phase averaged over 16 settled periods (ps); seed, phase | 4.50; 8, 9 | 3.57; 8, 11 | 5.43 (missed); 8, 13 | transistors, seeded |
| the same timed on one period 1.5 ns after start-up, as before (ps); nominal devices settled, one period (ps) | 4.48; 0.03, 0.74 | 3.80; 0.01, 0.72 | 5.24; 0.04, 0.70 | transistors, seeded |
| supply pushing (% of f a mV) | 0.0130 | 0.0462 | 0.0119 | transistors |
| retimer and detector: wrong / checked bits; hold, setup margin (ps) | 0 / 360; 29.9, 121.7 | 0 / 360; 43.3, 92.2 | 0 / 744; 21.0, 147.0 | transistors |

| block figure, one corner or none | figure | from | run |
|---|---|---|---|
| CTLE boost at 6.4 GHz over DC, codes 0..31 (dB), ss | -1.99 to 29.1 at 0 C, -1.86 to 27.7 at 85 C | transistors | CI run, `ctle` |
| sampler resolve at 20 mV, worst over input common mode (ps), ss | 38.9 at 0 C, 41.4 at 85 C | transistors | CI run, `sampler` |
| sampler offset sigma, 64 seeds (mV), ss | 3.06 (3.0626) | transistors, seeded | CI run, `sampler_mc` |
| logic bench: failed checks / checks, cases; lock (us) | 0 / 156, 19; 46.75 at 0 and +100 ppm, 48.43 at -100 ppm (front end at +20 and -30 mV, trimmed before and after the search) | RTL on the model's typical export (`tests/cases/logic_tt.txt`, the 9-bit ring at tt before the kick's dummies were added: band 18) | CI run, `logic` |
| logic bench: ring that starts after the second kick (lock, us); ring that never starts (error after, us) | 43.67; 0.46 | RTL on the model's typical export | CI run, `logic` |
| logic bench: ring drift of 4.0 % ramped over 0 to 85 C in 50 us after lock, both ways: fine code from, to; checker errors | 269.8 to 179.0 and to 368.3; 0 in 142 windows | RTL on the model's typical export | CI run, `logic` |
| reset test: unknown / checked output bits, ck0 still while the kick is high | 0 / 36 | RTL, Icarus | CI run, `reset` |
| front-end offset sigma at the sampler bus, codes 0 / 12 / 26, 32 seeds, untrimmed (mV) | 22.4 / 18.7 / 11.8 at tt, 16.5 / 13.9 / 9.1 at ss, 23.4 / 19.5 / 12.4 at ff | transistors, seeded | CI run, `frontend_offset` |
| the same after the training's trim at that code (mV), row `frontend_trimmed_offset` (at most 2); worst seed at code 12 | 0.93 / 0.91 / 1.13 at tt, 0.84 / 1.06 / 1.02 at ss, 0.83 / 0.91 / 0.91 at ff; 1.57, 1.78, 1.55 | transistors, seeded | CI run, `frontend_offset` |
| trim step at the bus (mV); codes used at code 0; share of a driven line's swing left by the short (%) | 1.43, 1.60, 1.26 at tt, ss, ff; -33 to 46 of -63..63; 74, 79, 70 | transistors | CI run, `frontend_offset` |

### How the lane is run and measured

"Transistors" means the schematic netlists of the lane's blocks in ngspice 45 with junction
areas and estimated wire loads (pre-layout, predictive ASAP7 models). "Model" means the project's
Python link model, and "RTL" the logic in Verilator or Icarus. No analog figure is extracted from
a layout. "Extracted" marks the logic's figures, timed with the parasitics of its routed layout
(Logic layout, below). A short transient proves no low error rate, so the bit counts are printed
beside the errors.

The CI run holds the front end's offset trim, the phases timed on the settled ring, the
temperature spare at doubled wire load and the flow's cell padding. Its figures, CPU aside, are
those of the clean-clone runs on commits 0a5ed48, dd94e10 and 33fae5b, which some rows name. The
ring's and retimer's block figures in it are the same as in the clean-clone runs on commits
132c56d to dd0bcfb. The lane's and model's figures moved a little with the trim's loads on the
pads and the sampler bus and with the two trims in training.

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
trained loop leaves it: a 9 ns run of the same deck, which also picks the operating-point setting,
finds the channel's delay and the data samplers' clock edges before the loop's release, and the
driver's start moves by less than one UI so that the data samplers decide at the bits' centres.
The loop is released from the training's locked fine code at the registers' tracking gains (Kp 2
LSB, Ki 1/16 LSB, no gear). Comparison starts at the first of the four updates after release from
which the phase measured at the ck0 edges stays within +-0.1 UI of its drift line over the 127
compared words, and the lane fails when none does. The chip's acquisition from half a UI at the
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
96aeedb): the whole sequence at -100, 0 and +100 ppm at each corner, fcal's three errors (a ring
that cannot reach 1.6 GHz, a ring that stops inside a count, a ring that never starts), a CTLE
search on an idle line and with a data sampler stuck at 0, loss of lock after training (a noisy
line, a ring that drifts out of the fine range, a ring that stops), the offset trim (front ends of
+30, -45 and +4 mV trimmed to within one step of the data samplers' own offsets and against the
offset's sign, an offset of 120 mV beyond the range, a host that keeps sending a parked line, a ring
that stops during the trim), writes out of range, and the firmware's answers to a register file that
never finishes or reads a wrong ID. In the CI run it gave 182 passed, 0 failed (RTL on the model);
every corner and data rate trained to the nearer band and ended its lock check with 0 errors in 8192
bits, 44.37-44.84 us after the reset. `doc/plots/training_trace_tt.png` is the band, fine code, CTLE
code and the data samplers' errors against time of its training at tt and 0 ppm (`make fw-test` and
`make fw-plot` on commit 0a5ed48 in the work tree; the two offset trims are the windows with the
transmitter idle).

### Doubled wire loads

No analog block is drawn on ASAP7, so doubled wire loads stand in for layout. The `wires` bench
runs the front end and clock path of `lw_rx` twice at each corner behind the bench driver and
channel with PRBS7: once with the corner's wire load (cwire 0.15 fF) and once with cwire exactly
doubled, so that every wire load and the sampler bus's route (100 wire loads a leg) double with
it. The retimer and detector, which neither figure reads, are replaced by the loads that the dco
bench's phase runs put in their place. The CTLE code, band and fine code are the trained codes of
`tests/cases/trained_codes.txt`, written by `make trained-codes` from the lane runs of the
clean-clone CI run on commit f04c389, and held as static levels, so the ring free-runs at its
trained code. The eye is the lane's measure at the sampler inputs over one PRBS7 period from the
sixteenth bit on. The phase spacing is the dco bench's phase run with its seed 8 (the worst seed
at every corner) at the trained code, at each load, each phase averaged over 16 settled periods.
Short ring runs with the training's loads at fine 0, the trained code and 511 give the 1.6 GHz
code and its fine spare at the trained band. The temperature spare is the dco bench's figure
taken at each load: the band fcal keeps at that load, the five-code fine sweep there, and a
mid-fine and a near-code run at the other end of 0 to 85 C.

| wires figure (transistors) | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
|---|---|---|---|---|---|---|
| inner eye at the sampler inputs over one PRBS7 period (mVppd) | 729.9 | 701.9 | 760.1 | 720.8 | 597.1 | 575.8 |
| eye width (UI), 1/64 UI grid | 0.875 | 0.875 | 0.875 | 0.891 | 0.797 | 0.797 |
| worst phase error at the sampler clock pins, seed 8, settled (ps) | 4.501 | 4.498 | 3.570 | 3.597 | 5.427 | 5.441 |
| ring frequency at the trained code (MHz) | 1599.1 | 1549.9 | 1598.9 | 1534.9 | 1598.7 | 1563.9 |
| 1.6 GHz fine code at the trained band; fine spare (%) | 247.9; 48.4 | 324.3; 36.5 | 286.9; 43.8 | 417.5; 18.3 | 260.3; 49.0 | 309.3; 39.4 |
| temperature spare after training at the band fcal keeps at the load (%) | 30.96 | 31.89 | 35.87 | 36.37 | 13.72 | 14.01 |

| shift with doubled wire loads (transistors) | tt | ss | ff |
|---|---|---|---|
| eye width loss (%), 1/64 UI grid | 0.00 | -1.79 (wider) | 0.00 |
| eye height shift (%) | -3.85 | -5.18 | -3.57 |
| phase error shift, seed 8, settled (ps) | -0.003 | +0.027 | +0.014 |
| ring frequency shift at the trained code (%) | -3.08 | -4.00 | -2.18 |
| bench CPU (s); of it the temperature spare | 1062; 307 | 927; 220 | 1046; 225 |

Figures from the `wires` bench in the clean-clone CI run (transistors). Doubling every wire load
lowers the eye by 3.6-5.2 % and leaves its width, moves the settled seeded phase spacing by at
most 0.03 ps and slows the ring by 2.2-4.0 % at the trained code. At ss the 1.6 GHz code at the
trained band moves from 287 to 418 of 511 and 18.3 % of the fine range is left there. fcal,
however, keeps a faster band at the doubled load (20, 25 and 17 at tt, ss and ff against 19, 23
and 16), so after training the code lands near mid fine again, and the temperature spare at 2x
is 31.9, 36.4 and 14.0 % against 31.0, 35.9 and 13.7 % at 1x (at 1x the dco bench's own
figures). A chip whose fcal could not change band would start from the 18.3 % at ss; that case
was not run.

`make wires-sweep` runs the same bench at tt with the wire loads scaled by 1, 1.5, 2 and 3 (a
run of 2026-12-22 on commit 3b7ff16, transistors, 693 CPU s):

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
| worst setup slack, 5 % derate (ps) | 15.87 | 300.28 |
| worst hold slack, 5 % derate (ps) | 32.57 | 16.31 |
| ck0 clock tree, least to greatest latency at the registers (ps) | 93.4-117.0 | 56.5-71.7 |

Detailed routing left 0 violations; the logic, with the offset trim's `lw_trim`, has 5,421 cells
in 741.9 um2 of cells on a 1,910.8 um2 die, and draws 5.38 mW at TT at 12.8 Gb/s with d, up and
dn at an activity of 0.5 a ck0 cycle and the other inputs at 0.1 (0.420 pJ/bit; it is a line of
its own in the lane table). Every cell is padded by one site on each side in placement, which cut
the router's pin-access and clash work ("The flow's CPU time: attempts"). The flow closes
setup at the slow corner because the loop's vote counts the older word of each pair a cycle early
and the loop filter registers its gear and gains a step ahead, with every update on the same ck0
edge as before (design failures, "Logic layout"; "Setup slack of the routed logic: attempts").
Figures from the `flow` bench in the clean-clone CI run. `doc/plots/flow_layout.png` is the routed
layout (Plots, below). The fault `flow_hold` writes the flow's hold margin with the wrong sign:
hold repair then stops 15 ps short, and `flow_hold_slack` fails.

### Plots

| plot | what it shows | run | kind |
|---|---|---|---|
| `doc/plots/channel_loss.png` | SDD21 of the bench channel, the scikit-rf line and its ladder netlist in ngspice | not recorded; the plot was committed with the channel model (commit 0dd39b5) | model and ladder netlist |
| `doc/plots/lane_eye_tt.png`, `doc/plots/lane_eye_ss.png` | the eye at the sampler inputs over the compared bits | clean-clone CI run on commit 132c56d, before the offset trim (the CI run's eyes are 0.8-1.2 % lower at the same widths) | transistors |
| `doc/plots/lane_phase_tt.png` | the recovered clock's phase against the data from release on | clean-clone CI run on commit 132c56d | transistors |
| `doc/plots/bathtub_tt.png` | the statistical bathtub at the trained code | clean-clone CI run on commit 0a5ed48, whose figures the CI run repeats | model |
| `doc/plots/jtol_tt.png` | the sinusoidal jitter tolerance from 0.2 to 100 MHz with 1.12 ps rms of random jitter | clean-clone CI run on commit 0a5ed48 | model estimate |
| `doc/plots/training_trace_tt.png` | the firmware's training at tt and 0 ppm (Training firmware, above) | `make fw-test` and `make fw-plot` on commit 0a5ed48 in the work tree | RTL on the model |
| `doc/plots/flow_layout.png` | the logic's routed layout, metal 2 to 7 over the cell rows | clean-clone CI run on commit 0a5ed48 | RTL through the flow, extracted |
| `doc/plots/acquisition_phase_tt.png`, `doc/plots/acquisition_phase_ss.png` | the ck0 phase from release on, with the update at which comparison starts | the two `make acquire` runs of commit 1bf303e (Acquisition on transistors) | transistors |

`make plots`, `make fw-plot` and `make flow_plot` write each plot into `doc/plots` with a band below
it that names the run, given as `PLOT_RUN` (for example `make plots PLOT_RUN="clean-clone CI run on
commit abc1234"`), followed by model, transistors or extracted. Without `PLOT_RUN` the three targets
fail. `make plots` and `make flow_plot` copy from the newest runs under `build/signoff`, so
`PLOT_RUN` must name the run that made them. `make fw-plot` draws the trace of the last `make
fw-test`, and `make plots` draws the channel's loss itself, named by the commit it runs on. No
target copies the acquisition plots. The plots in the table were copied before the band was added,
so they carry no run name of their own.

## Release run

`signoff run signoff/lewvane.toml --release` was started once more on commit 4f52484 (the scaled
ring and the supply domains, in a clean clone beside a copy of ../shared). Its spec stage met 30 of
31 items; `start_ns` gave no value at ss, because the latch run at band 31 fine 511 failed its
operating point under KLU on the scaled ring (mended in commit 0e95e08: the dco_start bench's runs
fall back to the sparse solver, as the ring's other decks do, and read 0.309 ns there). That run was
stopped in its fault stage, and no release run was made on a later commit in this session, so the
IP is not released. The earlier release run follows.


`signoff run signoff/lewvane.toml --release` was run once, on commit be1ab8a (the firmware and
the restyled netlists, in a clean clone beside a copy of ../shared, 8 cores, 2804 s of wall). Its
verdict was **SIGNOFF FAIL**, so the IP is not released. Two items stood open:
- `spec`: `dco_phase_spacing` at ff, 5.24 ps against 5 ps (seed 8), the row on the pending list.
  A release admits a missed binding row only with its `out_of_reach` records in the locked
  limits, which do not hold them, so this row blocks a release.
- `faults`: the fault `ctle_r0_value` could not be planted, because its patch's context still
  held the CTLE stage's comments as they were before the restyle. The patches were taken again
  from the restyled files (commit 0ed5ac5): the CTLE patch now applies and, planted in a copy,
  gives 11.80 dB of greatest boost at ss 85 C against the 16 dB of `ctle_boost_high` (`signoff
  sim ... ctle --corner ss --at temp=0,85` on that copy, schematic).

The other 29 spec items were met with the same figures as the CI run (the logic bench now counts
148 checks, 0 failed), and the other four faults were caught at every corner that each judges.

## CPU time

The lane is one transistor transient of 95.4 ns (6 ns before the loop's release, at most 4 updates
of settling, 127 compared words and a little more) with about 1,870 transistors (BSIM-CMG through
OSDI), after a 9 ns run of the same deck that aligns the data with the ring and picks the
operating-point setting. Before them the lane runs the training (block runs and the logic's training
on the model, as the model bench does), a one-sampler run that sets the largest step and a ten-run
bisection of the sampler's aperture. Device evaluation is most of the transient's cost, at about 4.4
Newton iterations a time point. The largest step is 1.4 times the samplers' fastest regeneration
time constant at the corner: longer trapezoidal steps made the time step collapse ("The lane at the
fast corner: attempts"). The lane's CPU a simulated bit (alignment run included) was 1.28, 1.12 and
1.53 at tt, ss and ff in the run of commit 0a5ed48, on a machine busier than before (the dco and
wires benches now run about 4,000 CPU s more beside it), 1.15, 1.04 and 1.41 in the CI run, 1.29,
1.16 and 1.56 in the run of commit 33fae5b, 1.27, 1.13 and 1.503 in the run of commit dd94e10, 1.06,
0.91 and 1.25 in the run of commit 02816bf, 1.18, 1.09 and 1.40 in the run of commit dd0bcfb, 1.04,
0.92 and 1.27 in the run of commit 3769fa0, 1.05, 0.93 and 1.28 in the release run on commit
be1ab8a, 0.95, 0.82 and 1.12 in the run of commit f7366b9, 1.08, 0.95 and 1.30 in the run of commit
390a9b2, 1.10, 0.97 and 1.30 in the run of commit 132c56d, 1.03, 0.90 and 1.26 in the run of commit
16ffab4, 1.03, 0.90 and 1.27 in the run of commit f04c389, 1.15, 0.98 and 1.30 in the run of commit
20f8e4d and 1.58, 1.36 and 1.91 in the run of commit 3273698, on the same deck but for the ring's
ninth fine bit and kick: the figure moves by about 30 % between runs on this machine, so the 1.5
aimed at is met in eleven of the fifteen runs, missed at tt and ff in the first and at ff in the
three runs before the CI run ("The lane's CPU time: attempts", pending row `own:lane_cpu`).

| CPU in the CI run (s) | tt | ss | ff |
|---|---|---|---|
| lane transients (alignment run and deck) | 1540 | 1383 | 1881 |
| lane's training | 212 | 193 | 238 |
| model bench (training, budget runs, front-end check and model) | 319 | 310 | 357 |
| of it the training | 212 | 189 | 255 |
| dco bench (fine sweep, temperature runs, pushing, nine settled phase runs to 14.2 ns) | 1734 | 1668 | 1748 |
| dco_start bench (four start-up runs) | 245 | 241 | 265 |
| tdet bench | 92 | 87 | 198 |
| wires bench (two front-end runs, two settled phase runs, ring runs for the fine and temperature spares) | 941 | 886 | 939 |

The dco bench took 22.5 to 23.3 minutes of wall a corner in the CI run, two runs side by side,
and 25.8 to 26.8 in the run on commit 33fae5b; it has a 40-minute time-out. The project's CI on
commit 26c9f2e failed its temperature spare row, and with it the fault that this row catches, on
a machine slower than this one, where the bench took 26.5 minutes here against the default 30
(failures, "CI's time"). Three runs side by side took it to 20.9 to 22.5 minutes in the run on
commit dd94e10 but slowed the lanes beside it (the ff lane from 47 to 51 minutes of wall). The
dco and wires benches are over the architecture's ceilings (20 and 10 CPU minutes a corner): the
settled phase runs cost 11.5 CPU s a nanosecond of ring, and phase runs at 3 ps steps, 20 %
cheaper, failed the settling check at ff ("CI's CPU time: attempts").

The flow bench runs once: the flow took 967 s of wall and 1,113 CPU s on two threads in the CI
run, with the offset trim's logic, beside the spec stage's other benches (1,070 CPU s in a
`signoff sim` of the same logic on commit 99684ea with less beside it, 812 CPU s for the logic
before the trim on commit 7715db3). Detailed routing is about 80 % of it. Padding every cell by
one site in placement cut the router's pin access and clashes and brought the flow from 1,235 to
812 CPU s on the same logic ("The flow's CPU time: attempts"). With the trim's logic the CI run
is under the architecture's 20 CPU minutes, but the runs on commits 0a5ed48 and 33fae5b, on a
busier machine, took 1,242 and 1,272 CPU s, over them (pending row `own:flow_cpu`). Its fault
reruns the whole flow, so the fault stage took 549 s in the CI run against its 10 minutes, and 708 s
in the run on commit 0a5ed48 (the same pending row).

The training's DCO table takes 7 or 8 ring runs and 40-45 ns of ring, so a training costs about
190-260 CPU s.

CI runs every bench's corners side by side, then the faults, each of which reruns its bench at
every corner. Fourteen clean-clone runs were made with an empty HOME (`bash .ci/run`, CI=true, 8
cores, a fresh clone beside a read-only copy of ../shared), each ending SIGNOFF OPEN with exit 0,
its failing rows all on the pending list and every fault caught. The CI run on commit 08cf4da
ran the firmware's tests (182 passed, 0 failed) and pytest (505 passed) before `signoff run`:

| clean-clone CI run | wall (s) | CPU, user + system (s) | tests (s) | spec stage (s) | faults (s) |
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
| commit 08cf4da (2026-12-23, "the CI run") | 3217 (54 minutes) | 19,208 + 205 | 39 | 2613 | 549 |

In the CI run the spec stage met 30 of its 31 items (open: `dco_phase_spacing` at ff, on the pending
list) and the fault stage caught all six faults at every corner that each judges; every figure of
the four runs from commit 0a5ed48 on is the same, CPU aside. Their CPU is 4,300 to 7,300 s above the
run on dd0bcfb: the dco bench's nine phase runs average 16 settled periods (about 1,400 CPU s more a
corner), the wires bench's two phase runs do the same and its temperature spare adds 15-25 ring runs
(about 600 CPU s more a corner), and every bench ran slower on the busier machine (the lane by about
20 %). The CI run's 19,413 CPU s meet the 20,000 CPU s of the architecture's CI budget, which the
three runs before it missed by 8 to 12 %, on a machine whose load moves every bench's CPU by 10 to
15 %; on a 2-core machine it would take about three hours. This stands on the pending list
(`own:ci_cpu`). The project's CI on commit 26c9f2e failed (exit 2 after 3,793 s): there the dco
bench's temperature spare row failed; the part of its printout that could be read leaves out the
spec stage's lines, and the bench's time-out is the cause that the runs here point to (above).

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
