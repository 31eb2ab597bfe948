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
Vivco_low ivco_low ivco_diode_low 0
xvco_low vdd 0 vctl_low 0 0 0 0 ivco_diode_low vco_p_low vco_n_low vco $ the VCO's tail mirror and varactors load ivco_ref and vctl
Rvco_coil_low vco_p_low vco_n_low 3.3 $ the coil's DC path only, so the tank stays still over 10 us
xilfd_low vdd 0 vco_p_low vco_n_low 0 0 0 0 vinj_low vbp_low ilfd_p_low ilfd_n_low tapp_low tapn_low ct_low ilfd $ its top source and injection gates load vbp and vinj
Rilfd_coil1_low ilfd_p_low tapp_low 0.86 $ the coil's DC path, segment by segment
Rilfd_coil2_low tapp_low ct_low 0.86 $ as above
Rilfd_coil3_low ct_low tapn_low 0.86 $ as above
Rilfd_coil4_low tapn_low ilfd_n_low 0.86 $ as above

* START FROM VDD
xbias_high vdd_bias_high 0 en icp_high ivco_high vinj_high vbp_high vmid_high bias
xcp_high vdd 0 0 vdd 0 vdd 0 icp_high cp_out_high cp $ parked, en low
xlpf_high vdd 0 cp_out_high vctl_high hold holdb vmid_high lpf
xvco_high vdd 0 vctl_high 0 0 0 0 ivco_high vco_p_high vco_n_high vco $ the VCO's tail mirror and varactors load ivco_ref and vctl
Rvco_coil_high vco_p_high vco_n_high 3.3 $ the coil's DC path only, so the tank stays still over 10 us
xilfd_high vdd 0 vco_p_high vco_n_high 0 0 0 0 vinj_high vbp_high ilfd_p_high ilfd_n_high tapp_high tapn_high ct_high ilfd $ its top source and injection gates load vbp and vinj
Rilfd_coil1_high ilfd_p_high tapp_high 0.86 $ the coil's DC path, segment by segment
Rilfd_coil2_high tapp_high ct_high 0.86 $ as above
Rilfd_coil3_high ct_high tapn_high 0.86 $ as above
Rilfd_coil4_high tapn_high ilfd_n_high 0.86 $ as above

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
