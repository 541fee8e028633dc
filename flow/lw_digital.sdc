# clocks
create_clock -name ck0 -period 625 [get_ports ck0]
create_clock -name refclk -period 10000 [get_ports refclk]
set_input_transition 20 [get_ports {ck0 refclk}]

# The 800 MHz domain (lw_demux's ck2) is a flop toggling on ck0 and used as an enable: every
# flop of it is clocked by ck0, so no clock is generated for it and its paths are timed at the
# full ck0 period.

# 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# The detector's clock-to-output of d, up and dn (50 % of ck0 to 50 % of the output,
# transistors), least and greatest, from the tdet bench in the clean-clone CI run on commit
# f04c389: tt 17.52-32.04 ps, ss 25.74-47.37 ps, ff 11.70-23.05 ps. The detector's flops sit on
# the same ck0 net as this port, so the port's edge launches them while the logic's own flops
# capture behind its tree. A session that times one corner sets ::tdet_corner to slow, fast or
# typical and takes that corner's figures; the flow repairs both corners in one session, where
# an input delay has no corner, and takes the envelope.
set tdet_delays {slow {25.74 47.37} fast {11.70 23.05} typical {17.52 32.04}}
if {[info exists ::tdet_corner]} {
  lassign [dict get $tdet_delays $::tdet_corner] tdet_min tdet_max
} else {
  set tdet_min 11.70
  set tdet_max 47.37
}
set tdet_ports [get_ports {d[*] up[*] dn[*]}]
set_input_delay -clock ck0 -min $tdet_min $tdet_ports
set_input_delay -clock ck0 -max $tdet_max $tdet_ports
set_input_transition 20 $tdet_ports

# register port, from refclk registers outside
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock refclk -min 0 $register_inputs
set_input_delay -clock refclk -max 2000 $register_inputs
set_input_transition 20 $register_inputs
set_output_delay -clock refclk -min 0 [get_ports {reg_rdata[*]}]
set_output_delay -clock refclk -max 2000 [get_ports {reg_rdata[*]}]

# The codes drive the kit's BUFx4_ASAP7_75t_L cells ahead of the fine DAC, the band capacitors,
# the CTLE switches and the ring's kick: 0.60 fF of input (the kit's FF Liberty, the largest of
# the three) and 20 um of wire at the platform's 0.173 fF/um. The buffer's delay into about 3 fF
# of switch gates is the outside part: 31 ps at SS, 16 ps at FF (the kit's Liberty, 20 ps and
# 5 ps input slew). The register port's read data is given the same load.
set code_load [expr {0.603 + 20 * 0.173}]
set_load $code_load [all_outputs]
set_output_delay -clock ck0 -min 16 [get_ports {fine[*]}]
set_output_delay -clock ck0 -max 31 [get_ports {fine[*]}]
# band, CTLE code, offset trim, input short and kick leave refclk registers
set_output_delay -clock refclk -min 16 [get_ports {band[*] ctle[*] trim_p[*] trim_n[*] in_short kick}]
set_output_delay -clock refclk -max 31 [get_ports {band[*] ctle[*] trim_p[*] trim_n[*] in_short kick}]

# The power-on reset is asynchronous: it sets both flops of the refclk reset synchroniser at
# once, and its release reaches the logic through them, so only its propagation is bounded.
set_input_delay -clock refclk 0 [get_ports rst]
set_input_transition 20 [get_ports rst]
set_max_delay -ignore_clock_latency 625 -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# Crossings between ck0 and refclk. Each is bounded from the launching flop's clock pin, to one
# ck0 period unless said otherwise, so that no crossing's skew reaches a cycle of the faster
# clock, and has no hold check, as the two clocks have no phase relation.
proc bound_crossing {from to {bound 625}} {
  set_max_delay -ignore_clock_latency $bound -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# refclk to ck0: single-bit requests, each into a two-flop synchroniser (the loop's run bit,
# fcal's count gate, the checker's window request, the snapshot request, the trim's vote request),
# and the two bits of RATE, each through a synchroniser of its own, written while the loop is held
bound_crossing [get_clocks refclk] [get_cells {u_run.meta* u_fcal.u_gate.meta* u_chk.u_req.meta* u_snap_req.meta* u_trim.u_req.meta* u_rate0.meta* u_rate1.meta*}]

# The ck0 domains' reset request asserts the ck0 reset synchroniser asynchronously; its release
# passes through the synchroniser's two flops.
bound_crossing [get_cells {u_start.ck_rst*}] [get_cells {u_rst0.q*}]

# The fine code of fcal or of the register reaches the DAC through two ck0 flops. A code that
# changes can be mixed for one ck0 cycle, inside the settling time that fcal waits after each
# code before it counts, and the register's code is written before the loop runs.
bound_crossing [get_cells {u_fcal.fine* u_fcal.busy* u_regs.fine_start*}] [get_cells {fine_meta*}]

# The loop filter's gains, gear length and starting code are registers written only while the
# loop is held, and the run bit is written at least one refclk cycle after them: they are static
# for a refclk period before the synchronised run bit releases the loop, and the loop filter
# loads its starting code on every held cycle, so a value caught while changing is replaced
# before it is used. Bounded to one refclk period.
bound_crossing [get_cells {u_regs.kp* u_regs.ki* u_regs.gear_len* u_regs.fine_start*}] [get_clocks ck0] 10000

# ck0 to refclk: single-bit flags, each into a two-flop synchroniser (fcal's gate echo and
# live-ring toggle, the checker's window done, the snapshot acknowledge, the trim's vote done)
bound_crossing [get_clocks ck0] [get_cells {u_fcal.u_echo.meta* u_fcal.u_live.meta* u_win.meta* u_snap_ack.meta* u_trim.u_done.meta*}]

# the trim's vote stands still while its done flag is high, and refclk reads it only after that
# flag has passed its synchroniser
bound_crossing [get_cells {u_trim.vote_pos* u_trim.vote_neg*}] [get_clocks refclk]

# fcal's counter read: refclk copies the ck0 count once the gate's echo has fallen, two or more
# refclk cycles after the gate stopped the count
bound_crossing [get_cells {u_fcal.n_ck0*}] [get_clocks refclk]

# the checker's result flops stand still while its done flag is high, and refclk reads them (the
# register copy and the CTLE search) only after that flag has passed its synchroniser
bound_crossing [get_cells {u_chk.errors* u_chk.quiet*}] [get_clocks refclk]

# the snapshot: ck0 holds fine, integrator and gear state at each request, and refclk copies
# them only once the acknowledge has come back through its synchroniser
bound_crossing [get_cells {hold_fine* hold_integ* hold_acq*}] [get_clocks refclk]
