.subckt escort_top vdd vss ref bias_en cp_en hold holdb dcc_en
+ vb0 vb1 vb2 vb3 ib0 ib1 ib2 ib3 clk2g clk2gb fb win win_narrow vctl

* BIAS
xbias vdd vss bias_en icp_ref ivco_ref vinj vbp vmid bias

* PFD, PUMP AND FILTER
xpfd vdd vss ref fb up upb dn dnb win win_narrow pfd
xcp vdd vss up upb dn dnb cp_en icp_ref cp_out cp
xlpf vdd vss cp_out vctl hold holdb vmid lpf

* VCO
xvco vdd vss vctl vb0 vb1 vb2 vb3 ivco_ref vco_p vco_n vco
xvco_coil vco_p vco_n vss vco_coil

* ILFD
* The feed wires from the drawn core's pins to its coil are in ilfd_coil, with the coil's ports.
xilfd vdd vss vco_p vco_n ib0 ib1 ib2 ib3 vinj vbp ilfd_p ilfd_n tapp tapn ct ilfd
xilfd_coil ilfd_p ilfd_n tapp tapn ct vss ilfd_coil

* DCC AND OUTPUT BUFFER
xdcc vdd vss ilfd_p ilfd_n dcc_en clk2g clk2gb divclk dcc

* FEEDBACK DIVIDER
xdiv_a vdd vss divclk div_a div_a_b div2_tspc
xdiv_b vdd vss div_a div_b div_b_b div2_tspc
xdiv_c vdd vss div_b fb div4_static

.ends escort_top
