module centre_tb;
  logic [7:0] rdata;
  logic       rst_n;
  integer     low, high, width;

  escort_ctrl dut (
    .ref_clk(1'b0), .fb_clk(1'b0), .win(1'b0), .win_narrow(1'b0), .rst_n(rst_n), .reg_addr(4'h0),
    .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(rdata), .clk_logic(), .vco_band(), .ilfd_band(),
    .bias_en(), .cp_en(), .lpf_hold(), .dcc_en(), .locked(), .lol(), .cal_done(), .cal_fail()
  );

  // every run, with an end open where it meets the bank
  initial begin
    rst_n = 0;
    for (width = 1; width < 16; width++)
      for (low = 0; low < 16; low++)
        for (high = low; high < 16; high++) begin
          force dut.run_low   = low;
          force dut.run_high  = high;
          force dut.run_width = width;
          force dut.low_open  = low == 0;
          force dut.high_open = high == 15;
          #1 $display("centre %0d %0d %0d %0d", width, low, high, dut.centre_code);
        end
    $finish;
  end
endmodule
