module walk_tb;
  logic       ref_clk, fb_clk, rst_n, reg_we;
  logic [3:0] reg_addr, vco_band, ilfd_band;
  logic [7:0] reg_wdata, reg_rdata;
  logic       clk_logic, cp_en, locked, cal_fail;
  integer     width, low, high, start, trial_code;
  integer     widths[5] = '{1, 5, 7, 9, 15};

  escort_ctrl dut (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .win(1'b0), .win_narrow(1'b0), .rst_n(rst_n), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .clk_logic(clk_logic), .vco_band(vco_band),
    .ilfd_band(ilfd_band), .bias_en(), .cp_en(cp_en), .lpf_hold(), .dcc_en(), .locked(locked), .lol(),
    .cal_done(), .cal_fail(cal_fail)
  );

  // fb follows the reference 2 ns late while the pump is parked or the ILFD code lies in the run
  initial ref_clk = 0;
  always #4 ref_clk = ~ref_clk;
  always @(ref_clk) begin
    #2;
    fb_clk = (!cp_en || (ilfd_band >= low && ilfd_band <= high)) ? ref_clk : fb_clk;
  end

  // each trial's code as the walk sets it
  always @(posedge clk_logic)
    if (dut.state == dut.TRIAL && dut.timer == 8'd1) begin
      if (trial_code >= 0) $write(" %0d:1", trial_code);
      trial_code = dut.walk_code;
    end else if (dut.state == dut.HOLD && dut.timer == 8'd1 && trial_code >= 0) begin
      $write(" %0d:0", trial_code);
      trial_code = -1;
    end

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(posedge clk_logic) #1;
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(posedge clk_logic) #1;
    reg_we = 0;
  endtask

  task automatic read(input logic [3:0] address, output logic [7:0] data);
    @(posedge clk_logic) #1;
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  // every run of up to nine codes and the whole bank, from every start code inside it
  initial begin
    logic [7:0] run, open;
    reg_we = 0;
    reg_addr = 0;
    reg_wdata = 0;
    fb_clk = 0;
    foreach (widths[i])
      for (low = 0; low < 16; low++)
        for (high = low; high < 16; high++)
          if (high - low < 9 || (low == 0 && high == 15))
            for (start = low; start <= high; start++) begin
              rst_n = 0;
              trial_code = -1;
              #20 rst_n = 1;
              repeat (4) @(posedge clk_logic);
              write(4'h5, 8'(start - 8));
              width = widths[i];
              write(4'h8, 8'(width));
              $write("walk %0d %0d %0d %0d |", width, low, high, start);
              wait (locked || cal_fail);
              if (trial_code >= 0) $write(" %0d:1", trial_code);
              read(4'h9, run);
              read(4'hA, open);
              $display(" | %0d %0d %0d %0d %0d %0d", run[3:0], run[7:4], open[0], open[1], ilfd_band, cal_fail);
            end
    $finish;
  end
endmodule
