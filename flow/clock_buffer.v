// Maps the buffer on clk_logic to a kit clock buffer.
module \$buf (A, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A;
  output [WIDTH-1:0] Y;

  sky130_fd_sc_hd__clkbuf_2 _TECHMAP_REPLACE_ (.A(A), .X(Y));
endmodule
