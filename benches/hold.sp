hold settling of the loop filter to vmid, with the bias outputs

.option num_threads=1 method=trap

* SUPPLIES
Vbias_low vdd_bias_low 0 {vdd}
Vbias_high vdd_bias_high 0 {vdd}
Vrest vdd 0 {vdd}
Ven en 0 {vdd}

* HOLD STEP
* Hold closes at 100 ns rather than at zero so that the operating point finds the bias settled. Settling is counted from that edge.
Vhold hold_src 0 pwl(0 0 100n 0 100.1n {vdd})
Vholdb holdb_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rhold hold_src hold 50
Rholdb holdb_src holdb 50

* START FROM 0 V
xbias_low vdd_bias_low 0 en icp_low ivco_low vinj_low vbp_low vmid_low bias
Vicp_low icp_low icp_cp_low 0
xcp_low vdd 0 0 vdd 0 vdd 0 icp_cp_low cp_out_low cp $ parked, en low
xlpf_low vdd 0 cp_out_low vctl_low hold holdb vmid_low lpf
XCV_low vctl_low 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF, varactor and wire
Vivco_low ivco_low ivco_diode_low 0
XLV_low ivco_diode_low ivco_diode_low 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stand-in for the VCO tail diode
XLB_low vbp_drain_low vbp_low vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stand-in for the ILFD top source
XLBD_low vbp_drain_low vbp_drain_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its tank stand-in
XRI_low vinj_low inj_gate_low 0 sky130_fd_pr__res_high_po w=0.35 l=20 $ stand-in for the ILFD gate resistor
XLI_low 0 inj_gate_low 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stand-in for one injection gate

* START FROM VDD
xbias_high vdd_bias_high 0 en icp_high ivco_high vinj_high vbp_high vmid_high bias
xcp_high vdd 0 0 vdd 0 vdd 0 icp_high cp_out_high cp $ parked, en low
xlpf_high vdd 0 cp_out_high vctl_high hold holdb vmid_high lpf
XCV_high vctl_high 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 $ 0.4 pF, varactor and wire
XLV_high ivco_high ivco_high 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stand-in for the VCO tail diode
XLB_high vbp_drain_high vbp_high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stand-in for the ILFD top source
XLBD_high vbp_drain_high vbp_drain_high 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its tank stand-in
XRI_high vinj_high inj_gate_high 0 sky130_fd_pr__res_high_po w=0.35 l=20 $ stand-in for the ILFD gate resistor
XLI_high 0 inj_gate_high 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ stand-in for one injection gate

* INITIAL STATE
.ic v(cp_out_low)=0 v(vctl_low)=0 v(xlpf_low.zero)=0
.ic v(cp_out_high)={vdd} v(vctl_high)={vdd} v(xlpf_high.zero)={vdd}

.control
set num_threads=1
tran 2n 10u

* FINAL VALUES
meas tran final_low find v(vctl_low) at=10u
meas tran final_high find v(vctl_high) at=10u
meas tran earlier_low find v(vctl_low) at=9u
if abs(final_low - earlier_low) > 2e-3
  echo "Error: vctl still moving at 10 us"
end

* SETTLING
let error_low = abs(v(vctl_low) - final_low)
let error_high = abs(v(vctl_high) - final_high)
meas tran end_low when error_low=0.01 fall=last
meas tran end_high when error_high=0.01 fall=last
let settle_from_low_us = (end_low - 100n)*1e6
let settle_from_high_us = (end_high - 100n)*1e6

* BIAS OUTPUTS
meas tran icp_avg avg i(Vicp_low) from=9u to=10u
meas tran ivco_avg avg i(Vivco_low) from=9u to=10u
meas tran vinj_avg avg v(vinj_low) from=9u to=10u
meas tran vbp_avg avg v(vbp_low) from=9u to=10u
meas tran vmid_avg avg v(vmid_low) from=9u to=10u
meas tran supply_avg avg i(Vbias_low) from=9u to=10u
let icp_ua = icp_avg*1e6
let ivco_ua = ivco_avg*1e6
meas tran supply_volts avg v(vdd_bias_low) from=9u to=10u
let bias_power_mw = -supply_avg*supply_volts*1e3

echo "settle_from_low_us = $&settle_from_low_us"
echo "settle_from_high_us = $&settle_from_high_us"
echo "final_v = $&final_low"
echo "final_high_v = $&final_high"
echo "icp_ua = $&icp_ua"
echo "ivco_ua = $&ivco_ua"
echo "vinj_v = $&vinj_avg"
echo "vbp_v = $&vbp_avg"
echo "vmid_v = $&vmid_avg"
echo "bias_power_mw = $&bias_power_mw"
.endc

.end
