module lw_regs (
  input  logic        refclk,
  input  logic        rst,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic        fcal_start,
  output logic        loop_run,
  output logic        ctle_start,
  output logic        check_start,
  output logic        trim_start,
  output logic [7:0]  kp,
  output logic [7:0]  kp_acq,
  output logic [7:0]  ki,
  output logic [7:0]  ki_acq,
  output logic [7:0]  gear_len,
  output logic signed [6:0] trim,
  output logic [4:0]  ctle,
  output logic [4:0]  band,
  output logic [8:0]  fine_start,
  output logic [7:0]  band_window,
  output logic [7:0]  fine_window,
  output logic [15:0] timeout,
  output logic [15:0] relock,
  output logic [1:0]  rate,
  output logic [15:0] ratio,

  input  logic        fcal_load,
  input  logic [4:0]  fcal_band,
  input  logic [8:0]  fcal_fine,
  input  logic        ctle_load,
  input  logic [4:0]  ctle_code,
  input  logic        trim_load,
  input  logic signed [6:0] trim_code,
  input  logic [2:0]  trim_status,
  input  logic [15:0] status,
  input  logic [15:0] fine_read,
  input  logic [15:0] integ_read,
  input  logic [15:0] errors,
  input  logic [15:0] ctle_pass,
  input  logic [15:0] fcal_count
);
  localparam logic [15:0] ID = 16'h4C57;

  always_ff @(posedge refclk or posedge rst) begin
    if (rst) begin
      fcal_start  <= 1'b0;
      loop_run    <= 1'b0;
      ctle_start  <= 1'b0;
      check_start <= 1'b0;
      trim_start  <= 1'b0;
      kp          <= 8'd2;
      kp_acq      <= 8'd8;
      ki          <= 8'd16;
      ki_acq      <= 8'd64;
      gear_len    <= 8'd32;
      trim        <= '0;
      ctle        <= 5'd16;
      band        <= 5'd16;
      fine_start  <= 9'd256;
      band_window <= 8'd32;
      fine_window <= 8'd160;
      timeout     <= 16'd64;
      relock      <= 16'd100;
      rate        <= 2'd0;
      ratio       <= 16'h8000;
    end else begin
      fcal_start  <= we && addr == 5'd0 && wdata[0];
      ctle_start  <= we && addr == 5'd0 && wdata[2];
      check_start <= we && addr == 5'd0 && wdata[3];
      trim_start  <= we && addr == 5'd0 && wdata[4];
      if (we) begin
        case (addr)
          5'd0:  loop_run <= wdata[1];
          5'd1:  {kp_acq, kp} <= wdata;
          5'd2:  {ki_acq, ki} <= wdata;
          5'd3:  {trim, gear_len} <= {wdata[14:8], wdata[7:0]};
          5'd4:  {band, ctle} <= {wdata[12:8], wdata[4:0]};
          5'd5:  fine_start <= wdata[8:0];
          5'd6:  {fine_window, band_window} <= wdata;
          5'd7:  timeout <= wdata;
          5'd8:  relock <= wdata;
          5'd16: rate <= wdata[1:0];
          5'd17: ratio <= wdata;
          default: ;
        endcase
      end
      if (fcal_load) begin
        band       <= fcal_band;
        fine_start <= fcal_fine;
      end
      if (ctle_load) ctle <= ctle_code;
      if (trim_load) trim <= trim_code;
    end
  end

  always_comb begin
    case (addr)
      5'd0:    rdata = {9'd0, trim_status, 2'd0, loop_run, 1'b0};
      5'd1:    rdata = {kp_acq, kp};
      5'd2:    rdata = {ki_acq, ki};
      5'd3:    rdata = {1'b0, trim, gear_len};
      5'd4:    rdata = {3'd0, band, 3'd0, ctle};
      5'd5:    rdata = {7'd0, fine_start};
      5'd6:    rdata = {fine_window, band_window};
      5'd7:    rdata = timeout;
      5'd8:    rdata = relock;
      5'd9:    rdata = status;
      5'd10:   rdata = fine_read;
      5'd11:   rdata = integ_read;
      5'd12:   rdata = errors;
      5'd13:   rdata = ctle_pass;
      5'd14:   rdata = fcal_count;
      5'd15:   rdata = ID;
      5'd16:   rdata = {14'd0, rate};
      5'd17:   rdata = ratio;
      default: rdata = '0;
    endcase
  end
endmodule
