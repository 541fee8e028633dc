module lw_digital (
  input  logic        ck0,
  input  logic        refclk,
  input  logic        rst,
  input  logic [7:0]  d,
  input  logic [7:0]  up,
  input  logic [7:0]  dn,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [8:0]  fine,
  output logic [4:0]  band,
  output logic [4:0]  ctle,
  output logic [5:0]  trim_p,
  output logic [5:0]  trim_n,
  output logic        in_short,
  output logic        kick
);
  // reset sequence: the ring's kick on refclk, then the release of the ck0 domains
  logic rst0, rst_ref, ck_rst, ready, ring_again;

  lw_rstsync u_rstr (.ck(refclk), .rst_a(rst), .rst(rst_ref));

  lw_startup u_start (
    .refclk(refclk), .rst(rst_ref), .again(ring_again), .kick(kick), .ck_rst(ck_rst),
    .ready(ready)
  );

  lw_rstsync u_rst0 (.ck(ck0), .rst_a(ck_rst), .rst(rst0));

  // registers
  logic        fcal_start, loop_run, ctle_start, check_start, trim_start;
  logic [7:0]  kp, kp_acq, ki, ki_acq, gear_len, band_window, fine_window;
  logic [8:0]  fine_start;
  logic [4:0]  ctle_reg, band_reg;
  logic [15:0] timeout, relock, status, fine_read, integ_read, errors_read, ctle_pass;
  logic [1:0]  rate;
  logic [15:0] ratio;

  logic        fcal_busy, fcal_done, fcal_load, fcal_err, fcal_timed_out, ring_retried, ring_dead;
  logic [4:0]  fcal_band;
  logic [8:0]  fcal_fine;
  logic [1:0]  rebands;
  logic [15:0] fcal_count;

  logic        search_busy, search_done, search_load, search_err, search_req;
  logic [4:0]  search_code;
  logic [7:0]  cap_pass;
  logic [3:0]  res_pass;

  logic signed [6:0] trim_reg, trim_code, trim;
  logic        trim_busy, trim_done, trim_load, trim_err;

  logic        check_req, check_busy, check_done, win_done, win_done_s, win_done_d;
  logic [15:0] win_errors;
  logic        win_quiet, quiet_read;

  lw_regs u_regs (
    .refclk(refclk), .rst(rst_ref), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we),
    .rdata(reg_rdata),
    .fcal_start(fcal_start), .loop_run(loop_run), .ctle_start(ctle_start),
    .check_start(check_start), .trim_start(trim_start), .kp(kp), .kp_acq(kp_acq), .ki(ki), .ki_acq(ki_acq),
    .gear_len(gear_len), .trim(trim_reg), .ctle(ctle_reg), .band(band_reg), .fine_start(fine_start),
    .band_window(band_window), .fine_window(fine_window), .timeout(timeout), .relock(relock),
    .rate(rate), .ratio(ratio), .fcal_load(fcal_load), .fcal_band(fcal_band), .fcal_fine(fcal_fine),
    .ctle_load(search_load), .ctle_code(search_code), .trim_load(trim_load),
    .trim_code(trim_code), .trim_status({trim_err, trim_done, trim_busy}), .status(status),
    .fine_read(fine_read), .integ_read(integ_read), .errors(errors_read),
    .ctle_pass(ctle_pass), .fcal_count(fcal_count)
  );

  // loop on ck0, held at FINE_START while loop_run is low
  logic        run_s;
  logic        wstb, vu, vd, ck2;
  logic [15:0] d16;
  logic [16:0] integ;
  logic [8:0]  loop_fine;
  logic        acq, vote_up, vote_dn, upd;

  lw_sync u_run (.ck(ck0), .rst(rst0), .a(loop_run), .q(run_s));

  // the rate, written while the loop is held, into ck0
  logic [1:0] rate_s;
  logic       full_rate;

  lw_sync u_rate0 (.ck(ck0), .rst(rst0), .a(rate[0]), .q(rate_s[0]));
  lw_sync u_rate1 (.ck(ck0), .rst(rst0), .a(rate[1]), .q(rate_s[1]));

  assign full_rate = rate_s == 2'd0;

  lw_demux u_demux (
    .ck0(ck0), .rst(rst0), .d(d), .ck2(ck2), .d16(d16), .stb(wstb)
  );

  // tight path: the detector's word through the vote into fine in one ck0 cycle
  lw_vote u_vote (
    .ck0(ck0), .rst(rst0), .ck2(ck2), .up(up), .dn(dn), .vote_up(vu), .vote_dn(vd)
  );

  // at m > 1 the vote comes from the registered data words, one ck0 cycle later, and the kept
  // bits are packed into 16-bit words for the checker and the trim
  logic        vu_m, vd_m, kstb;
  logic [15:0] kword;

  lw_rate u_rate (
    .ck0(ck0), .rst(rst0), .rate(rate_s), .d(d), .ck2(ck2),
    .vote_up(vu_m), .vote_dn(vd_m), .word(kword), .word_stb(kstb)
  );

  lw_loopfilter u_lf (
    .ck0(ck0), .rst(rst0), .hold(~run_s), .stb(ck2 & full_rate), .vote_up_in(vu),
    .vote_dn_in(vd), .stb_m(ck2 & ~full_rate), .vote_up_m(vu_m), .vote_dn_m(vd_m),
    .kp(kp), .kp_acq(kp_acq), .ki(ki), .ki_acq(ki_acq), .gear_len(gear_len),
    .integ_init({fine_start, 8'd0}),
    .fine(loop_fine), .integ(integ), .acq(acq),
    .vote_up(vote_up), .vote_dn(vote_dn), .upd(upd)
  );

  // fine: the loop's, or the held code of fcal or of the register through two ck0 flops
  logic [8:0] fine_held, fine_meta, fine_sync;

  assign fine_held = fcal_busy ? fcal_fine : fine_start;

  always_ff @(posedge ck0 or posedge rst0) begin
    if (rst0) begin
      fine_meta <= 9'd256;
      fine_sync <= 9'd256;
    end else begin
      fine_meta <= fine_held;
      fine_sync <= fine_meta;
    end
  end

  assign fine = run_s ? loop_fine : fine_sync;
  assign band = fcal_busy ? fcal_band : band_reg;
  assign ctle = search_busy ? search_code : ctle_reg;

  lw_fcal u_fcal (
    .refclk(refclk), .rst(rst_ref), .ck0(ck0), .rst0(rst0), .start(fcal_start), .ready(ready),
    .band_window(band_window), .fine_window(fine_window), .ratio(ratio), .timeout(timeout),
    .band(fcal_band), .fine(fcal_fine), .busy(fcal_busy), .done(fcal_done), .load(fcal_load),
    .err(fcal_err), .timed_out(fcal_timed_out), .rebands(rebands), .again(ring_again),
    .retried(ring_retried), .dead(ring_dead), .count(fcal_count)
  );

  // PRBS7 windows, asked for by the CTLE search or by CTRL bit 3; the request leaves refclk
  // from a flop, so no gate output reaches the synchroniser
  logic win_req;

  always_ff @(posedge refclk or posedge rst_ref) begin
    if (rst_ref) win_req <= 1'b0;
    else         win_req <= search_req | check_req;
  end

  lw_prbs7chk u_chk (
    .ck0(ck0), .rst(rst0), .stb(kstb), .d16(kword), .req(win_req),
    .done(win_done), .errors(win_errors), .quiet(win_quiet)
  );

  lw_ctle_search u_search (
    .refclk(refclk), .rst(rst_ref), .start(ctle_start), .code_in(ctle_reg), .relock(relock),
    .win_req(search_req), .win_done(win_done), .errors(win_errors), .quiet(win_quiet),
    .code(search_code), .busy(search_busy), .done(search_done), .load(search_load),
    .err(search_err), .cap_pass(cap_pass), .res_pass(res_pass)
  );

  // offset trim: the samplers' vote with the CTLE's inputs shorted steps the DAC's code
  lw_trim u_trim (
    .refclk(refclk), .rst(rst_ref), .ck0(ck0), .rst0(rst0), .start(trim_start),
    .code_in(trim_reg), .word(kword), .word_stb(kstb), .code(trim_code), .in_short(in_short), .busy(trim_busy),
    .done(trim_done), .load(trim_load), .err(trim_err)
  );

  // sign and magnitude for the DAC: trim_p raises the bus's differential, trim_n lowers it
  assign trim = trim_busy ? trim_code : trim_reg;
  assign trim_p = trim[6] ? 6'd0 : trim[5:0];
  assign trim_n = trim[6] ? 6'(-trim) : 6'd0;

  lw_sync u_win (.ck(refclk), .rst(rst_ref), .a(win_done), .q(win_done_s));

  always_ff @(posedge refclk or posedge rst_ref) begin
    if (rst_ref) begin
      win_done_d  <= 1'b0;
      errors_read <= '0;
      quiet_read  <= 1'b0;
      check_req   <= 1'b0;
      check_busy  <= 1'b0;
      check_done  <= 1'b0;
    end else begin
      win_done_d <= win_done_s;
      if (win_done_s && !win_done_d) begin
        errors_read <= win_errors;
        quiet_read  <= win_quiet;
      end
      if (check_start && !search_busy) begin
        check_req  <= 1'b1;
        check_busy <= 1'b1;
        check_done <= 1'b0;
      end else if (check_req && win_done_s) begin
        check_req <= 1'b0;
      end else if (check_busy && !check_req && !win_done_s) begin
        check_busy <= 1'b0;
        check_done <= 1'b1;
      end
    end
  end

  // read-back of the loop: ck0 holds a snapshot at each toggle of snap_req, refclk copies it
  // once the acknowledge has come back
  logic        snap_req, snap_req_s, snap_ack, snap_ack_s, hold_acq;
  logic [8:0]  hold_fine;
  logic [15:0] hold_integ;
  logic        acq_read;

  lw_sync u_snap_req (.ck(ck0), .rst(rst0), .a(snap_req), .q(snap_req_s));
  lw_sync u_snap_ack (.ck(refclk), .rst(rst_ref), .a(snap_ack), .q(snap_ack_s));

  always_ff @(posedge ck0 or posedge rst0) begin
    if (rst0) begin
      snap_ack   <= 1'b0;
      hold_fine  <= '0;
      hold_integ <= '0;
      hold_acq   <= 1'b0;
    end else if (snap_req_s != snap_ack) begin
      snap_ack   <= snap_req_s;
      hold_fine  <= fine;
      hold_integ <= integ[16:1];    // 9.7: the integrator's last fraction bit dropped
      hold_acq   <= acq & run_s;
    end
  end

  always_ff @(posedge refclk or posedge rst_ref) begin
    if (rst_ref) begin
      snap_req   <= 1'b0;
      fine_read  <= '0;
      integ_read <= '0;
      acq_read   <= 1'b0;
    end else if (snap_ack_s == snap_req) begin
      snap_req   <= ~snap_req;
      fine_read  <= {7'd0, hold_fine};
      integ_read <= hold_integ;
      acq_read   <= hold_acq;
    end
  end

  assign status = {ring_dead, ring_retried, quiet_read, acq_read, rebands, check_done, check_busy, loop_run,
                   search_err, search_done, search_busy, fcal_timed_out, fcal_err, fcal_done,
                   fcal_busy};
  assign ctle_pass = {4'd0, res_pass, cap_pass};

  // the loop's vote outputs, the integrator's last fraction bit and the demux's words (the
  // gearbox packs its own) are read by no block here
  logic unused;
  assign unused = ^{vote_up, vote_dn, upd, integ[0], d16, wstb};
endmodule
