module lw_ctle_search (
  input  logic        refclk,
  input  logic        rst,
  input  logic        start,
  input  logic [4:0]  code_in,
  input  logic [15:0] relock,
  output logic        win_req,
  input  logic        win_done,
  input  logic [15:0] errors,
  input  logic        quiet,
  output logic [4:0]  code,
  output logic        busy,
  output logic        done,
  output logic        load,
  output logic        err,
  output logic [7:0]  cap_pass,
  output logic [3:0]  res_pass
);
  localparam logic [1:0] RES_FIRST = 2'd2;

  typedef enum logic [2:0] {IDLE, WAIT_RELOCK, WINDOW, RELEASE, NEXT} step_t;

  step_t       step;
  logic        res_sweep;
  logic [2:0]  index;
  logic [15:0] n_wait;
  logic        done_s;
  logic [2:0]  best_cap;
  logic [1:0]  best_res;
  logic        cap_any, res_any;
  logic [4:0]  code_start;
  logic        clean;

  lw_sync u_done (.ck(refclk), .rst(rst), .a(win_done), .q(done_s));

  // a code passes on a window with no error and enough transitions
  assign clean = errors == 16'd0 && !quiet;

  // centre of the widest run of ones; any is low when there is none
  function automatic logic [3:0] run_centre(input logic [7:0] pass, input int n);
    int best_start, best_len, first, len;
    best_start = 0; best_len = 0; first = 0; len = 0;
    for (int i = 0; i < 8; i++) begin
      if (i < n && pass[i]) begin
        if (len == 0) first = i;
        len = len + 1;
        if (len > best_len) begin
          best_len   = len;
          best_start = first;
        end
      end else begin
        len = 0;
      end
    end
    run_centre = {best_len != 0, 3'(best_start + (best_len - 1) / 2)};
  endfunction

  assign {cap_any, best_cap} = run_centre(cap_pass, 8);
  logic       res_high;
  assign {res_any, res_high, best_res} = run_centre({4'd0, res_pass}, 4);

  always_ff @(posedge refclk or posedge rst) begin
    if (rst) begin
      step       <= IDLE;
      res_sweep  <= 1'b0;
      index      <= '0;
      n_wait     <= '0;
      win_req    <= 1'b0;
      code       <= 5'd16;
      code_start <= 5'd16;
      busy       <= 1'b0;
      done       <= 1'b0;
      load       <= 1'b0;
      err        <= 1'b0;
      cap_pass   <= '0;
      res_pass   <= '0;
    end else begin
      load <= 1'b0;
      case (step)
        IDLE: begin
          // busy holds the code at the pins until CODES has taken it
          if (load) begin
            done <= 1'b1;
            busy <= 1'b0;
          end
          if (start) begin
            busy       <= 1'b1;
            done       <= 1'b0;
            err        <= 1'b0;
            cap_pass   <= '0;
            res_pass   <= '0;
            res_sweep  <= 1'b0;
            index      <= '0;
            code_start <= code_in;
            code       <= {RES_FIRST, 3'd0};
            n_wait     <= '0;
            step       <= WAIT_RELOCK;
          end
        end
        WAIT_RELOCK: begin
          n_wait <= n_wait + 16'd1;
          if (n_wait >= relock && !done_s) begin
            win_req <= 1'b1;
            step    <= WINDOW;
          end
        end
        WINDOW: begin
          if (done_s) begin  // the count stands still while done is high
            if (res_sweep) res_pass[index[1:0]] <= clean;
            else           cap_pass[index]      <= clean;
            win_req <= 1'b0;
            step    <= RELEASE;
          end
        end
        RELEASE: begin
          if (!done_s) step <= NEXT;
        end
        NEXT: begin
          n_wait <= '0;
          step   <= WAIT_RELOCK;
          if (!res_sweep && index != 3'd7) begin
            index <= index + 3'd1;
            code  <= {RES_FIRST, index + 3'd1};
          end else if (!res_sweep && !cap_any) begin
            code <= code_start;
            err  <= 1'b1;
            load <= 1'b1;
            step <= IDLE;
          end else if (!res_sweep) begin
            res_sweep <= 1'b1;
            index     <= '0;
            code      <= {2'd0, best_cap};
          end else if (index != 3'd3) begin
            index <= index + 3'd1;
            code  <= {index[1:0] + 2'd1, best_cap};
          end else begin
            code <= res_any ? {best_res, best_cap} : {RES_FIRST, best_cap};
            err  <= !res_any;
            load <= 1'b1;
            step <= IDLE;
          end
        end
        default: step <= IDLE;
      endcase
    end
  end

  logic unused;
  assign unused = ^res_high;
endmodule
