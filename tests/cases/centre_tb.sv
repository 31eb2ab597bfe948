module centre_tb;
  logic [7:0] rdata;
  logic       rst_n;
  integer     low, high, width, low_end, high_end;

  escort_ctrl dut (
    .ref_clk(1'b0), .fb_clk(1'b0), .win(1'b0), .win_narrow(1'b0), .rst_n(rst_n), .reg_addr(4'h0),
    .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata(rdata), .clk_logic(), .vco_band(), .ilfd_band(),
    .bias_en(), .cp_en(), .lpf_hold(), .dcc_en(), .locked(), .lol(), .cal_done(), .cal_fail()
  );

  // every run, with each end open or closed
  initial begin
    rst_n = 0;
    for (width = 1; width < 16; width++)
      for (low = 0; low < 16; low++)
        for (high = low; high < 16; high++)
          for (low_end = 0; low_end < 2; low_end++)
            for (high_end = 0; high_end < 2; high_end++) begin
              force dut.run_low   = low;
              force dut.run_high  = high;
              force dut.run_width = width;
              force dut.low_open  = low_end;
              force dut.high_open = high_end;
              #1 $display("centre %0d %0d %0d %0d %0d %0d", width, low, high, low_end, high_end, dut.centre_code);
            end
    $finish;
  end
endmodule
