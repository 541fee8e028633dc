module lw_fcal (
  input  logic        refclk,
  input  logic        rst,
  input  logic        ck0,
  input  logic        rst0,
  input  logic        start,
  input  logic        ready,
  input  logic [7:0]  band_window,
  input  logic [7:0]  fine_window,
  input  logic [15:0] ratio,
  input  logic [15:0] timeout,
  output logic [4:0]  band,
  output logic [8:0]  fine,
  output logic        busy,
  output logic        done,
  output logic        load,
  output logic        err,
  output logic        timed_out,
  output logic [1:0]  rebands,
  output logic        again,
  output logic        retried,
  output logic        dead,
  output logic [15:0] count
);
  localparam int SETTLE = 4;   // refclk cycles for the DCO to settle on a new code
  localparam int WATCH = 16;   // refclk cycles in which a live ring shows a toggle edge
  localparam logic [8:0] FINE_MID = 9'd256, FINE_LOW = 9'd26, FINE_HIGH = 9'd485;

  typedef enum logic [2:0] {IDLE, WAKE, LISTEN, SETTLING, GATE, DRAIN, DECIDE} step_t;
  typedef enum logic [2:0] {BAND_SAR, BAND_BASE, BAND_NEXT, FINE_SAR, FINISHED} phase_t;

  step_t       step;
  phase_t      phase;
  logic [8:0]  n_cycles;
  logic [7:0]  window;
  logic [8:0]  slot_cycles;
  logic [15:0] slots;
  logic [3:0]  bit_index;
  logic [4:0]  band_res, band_left;
  logic        band_res_seen, have_left;
  logic [15:0] count_res;
  logic [8:0]  fine_res, fine_end;
  logic        gate;

  // ck0 side: count while the synchronised gate is high, clear as it rises
  logic        gate_s, gate_d;
  logic [15:0] n_ck0;

  lw_sync u_gate (.ck(ck0), .rst(rst0), .a(gate), .q(gate_s));

  always_ff @(posedge ck0 or posedge rst0) begin
    if (rst0) begin
      gate_d <= 1'b0;
      n_ck0  <= '0;
    end else begin
      gate_d <= gate_s;
      if (gate_s && !gate_d)    n_ck0 <= 16'd1;
      else if (gate_s && n_ck0 != 16'hFFFF) n_ck0 <= n_ck0 + 16'd1;
    end
  end

  logic echo_s;
  lw_sync u_echo (.ck(refclk), .rst(rst), .a(gate_d), .q(echo_s));

  // a live ring: a ck0 divider whose top bit toggles every 32 ck0 cycles, slow enough that
  // refclk, at a whole ratio of ck0, cannot alias it to a constant; it stands still while the
  // ck0 domains are held in reset, which a dead ring never leaves
  logic [5:0] n_live;
  logic       live_s, live_d;

  always_ff @(posedge ck0 or posedge rst0) begin
    if (rst0) n_live <= '0;
    else      n_live <= n_live + 6'd1;
  end

  lw_sync u_live (.ck(refclk), .rst(rst), .a(n_live[5]), .q(live_s));

  // refclk side: the target, ratio (ck0 cycles a refclk cycle, 5.11 fixed point) added once a
  // gate cycle; a count reaches it at its ceiling, and the distances take it rounded
  logic [23:0] target;
  logic [15:0] target_up, target_near;
  logic        reach;        // count at or above the target
  logic [15:0] dist_res, dist_next;
  logic [8:0]  slot_len;

  assign target_up   = 16'(target[23:11]) + 16'(|target[10:0]);
  assign target_near = 16'(target[23:11]) + 16'(target[10]);
  assign reach     = (count >= target_up);
  assign dist_res  = (count_res >= target_near) ? count_res - target_near : target_near - count_res;
  assign dist_next = (count >= target_near) ? count - target_near : target_near - count;
  assign fine_end  = reach ? fine_res : fine;

  // the time-out counts slots of the longer window and 16 cycles, longer than any count step
  assign slot_len = (fine_window > band_window ? {1'b0, fine_window} : {1'b0, band_window})
                    + 9'd16;

  always_ff @(posedge refclk or posedge rst) begin
    if (rst) begin
      step          <= IDLE;
      phase         <= FINISHED;
      n_cycles      <= '0;
      window        <= '0;
      target        <= '0;
      slot_cycles   <= '0;
      slots         <= '0;
      bit_index     <= '0;
      band_res      <= '0;
      band_left     <= '0;
      band_res_seen <= 1'b0;
      have_left     <= 1'b0;
      count_res     <= '0;
      fine_res      <= '0;
      gate          <= 1'b0;
      live_d        <= 1'b0;
      band          <= 5'd16;
      fine          <= FINE_MID;
      busy          <= 1'b0;
      done          <= 1'b0;
      load          <= 1'b0;
      err           <= 1'b0;
      timed_out     <= 1'b0;
      rebands       <= '0;
      again         <= 1'b0;
      retried       <= 1'b0;
      dead          <= 1'b0;
      count         <= '0;
    end else if (step == IDLE) begin
      live_d <= live_s;
      // done follows load by one cycle, once the registers hold the result
      load <= 1'b0;
      if (load) begin
        done <= 1'b1;
        busy <= 1'b0;
      end
      if (start) begin
        busy          <= 1'b1;
        done          <= 1'b0;
        err           <= 1'b0;
        timed_out     <= 1'b0;
        rebands       <= '0;
        retried       <= 1'b0;
        dead          <= 1'b0;
        slot_cycles   <= '0;
        slots         <= '0;
        band          <= 5'd16;
        fine          <= FINE_MID;
        n_cycles      <= '0;
        step          <= WAKE;
      end
    end else if (slots >= timeout) begin
      gate      <= 1'b0;
      again     <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b1;
      err       <= 1'b1;
      timed_out <= 1'b1;
      phase     <= FINISHED;
      step      <= IDLE;
    end else begin
      live_d <= live_s;
      load   <= 1'b0;
      again  <= 1'b0;
      if (slot_cycles == slot_len - 9'd1) begin
        slot_cycles <= '0;
        slots       <= slots + 16'd1;
      end else begin
        slot_cycles <= slot_cycles + 9'd1;
      end
      case (step)
        // the start-up sequence (or its rerun) ends before the ring is watched
        WAKE: begin
          n_cycles <= '0;
          if (ready && !again) step <= LISTEN;
        end
        // a dead ring is kicked, and its ck0 domains reset, once more before the error
        LISTEN: begin
          n_cycles <= n_cycles + 9'd1;
          if (live_s != live_d) begin
            phase         <= BAND_SAR;
            bit_index     <= 4'd4;
            band_res      <= '0;
            band_res_seen <= 1'b0;
            have_left     <= 1'b0;
            window        <= band_window;
            n_cycles      <= '0;
            step          <= SETTLING;
          end else if (n_cycles == 9'(WATCH - 1)) begin
            if (!retried) begin
              retried <= 1'b1;
              again   <= 1'b1;
              step    <= WAKE;
            end else begin
              dead  <= 1'b1;
              err   <= 1'b1;
              done  <= 1'b1;
              busy  <= 1'b0;
              phase <= FINISHED;
              step  <= IDLE;
            end
          end
        end
        SETTLING: begin
          n_cycles <= n_cycles + 9'd1;
          if (n_cycles >= 9'(SETTLE - 1) && !echo_s) begin
            n_cycles <= '0;
            gate     <= 1'b1;
            step     <= GATE;
          end
        end
        GATE: begin
          n_cycles <= n_cycles + 9'd1;
          target   <= (n_cycles == 9'd0 ? 24'd0 : target) + 24'(ratio);
          if (n_cycles == {1'b0, window} - 9'd1) begin
            gate <= 1'b0;
            step <= DRAIN;
          end
        end
        DRAIN: begin
          // the echo rises two or three refclk cycles after the gate and falls as late after it
          n_cycles <= n_cycles + 9'd1;
          if (!echo_s && n_cycles >= {1'b0, window} + 9'd4) begin
            count <= n_ck0;
            step  <= DECIDE;
          end
        end
        DECIDE: begin
          n_cycles <= '0;
          step     <= SETTLING;
          case (phase)
            // highest band below the target, then its neighbour above
            BAND_SAR: begin
              if (!reach) begin
                band_res      <= band;
                band_res_seen <= 1'b1;
                count_res     <= count;
              end
              if (bit_index != 4'd0) begin
                bit_index <= bit_index - 4'd1;
                band      <= (reach ? band_res : band) | (5'd1 << (bit_index - 4'd1));
              end else if (reach && !band_res_seen) begin
                band     <= 5'd0;
                band_res <= 5'd0;
                phase    <= BAND_BASE;
              end else if ((reach ? band_res : band) == 5'd31) begin
                band      <= 5'd31;
                phase     <= FINE_SAR;
                bit_index <= 4'd8;
                fine      <= FINE_MID;
                fine_res  <= '0;
                window    <= fine_window;
              end else begin
                band  <= (reach ? band_res : band) + 5'd1;
                phase <= BAND_NEXT;
              end
            end
            BAND_BASE: begin
              if (!reach) begin
                count_res <= count;
                band      <= 5'd1;
                phase     <= BAND_NEXT;
              end else begin
                phase     <= FINE_SAR;
                bit_index <= 4'd8;
                fine      <= FINE_MID;
                fine_res  <= '0;
                window    <= fine_window;
              end
            end
            BAND_NEXT: begin
              if (dist_res < dist_next) band <= band_res;
              phase     <= FINE_SAR;
              bit_index <= 4'd8;
              fine      <= FINE_MID;
              fine_res  <= '0;
              window    <= fine_window;
            end
            FINE_SAR: begin
              if (bit_index != 4'd0) begin
                bit_index <= bit_index - 4'd1;
                fine      <= fine_end | (9'd1 << (bit_index - 4'd1));
                if (!reach) fine_res <= fine;
              end else begin
                fine <= fine_end;
                if ((fine_end < FINE_LOW) && band != 5'd0
                    && !(have_left && band_left == band - 5'd1)) begin
                  band_left <= band;
                  have_left <= 1'b1;
                  band      <= band - 5'd1;
                  rebands   <= rebands + 2'd1;
                  bit_index <= 4'd8;
                  fine      <= FINE_MID;
                  fine_res  <= '0;
                end else if ((fine_end > FINE_HIGH) && band != 5'd31
                             && !(have_left && band_left == band + 5'd1)) begin
                  band_left <= band;
                  have_left <= 1'b1;
                  band      <= band + 5'd1;
                  rebands   <= rebands + 2'd1;
                  bit_index <= 4'd8;
                  fine      <= FINE_MID;
                  fine_res  <= '0;
                end else begin
                  err   <= (fine_end == 9'd0) | (fine_end == 9'd511);
                  load  <= (fine_end != 9'd0) & (fine_end != 9'd511);
                  done  <= (fine_end == 9'd0) | (fine_end == 9'd511);
                  busy  <= (fine_end != 9'd0) & (fine_end != 9'd511);
                  phase <= FINISHED;
                  step  <= IDLE;
                end
              end
            end
            default: begin
              busy <= 1'b0;
              step <= IDLE;
            end
          endcase
        end
        default: step <= IDLE;
      endcase
    end
  end
endmodule
