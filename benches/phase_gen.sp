phase_gen timing: phases loaded by the wires and switch gates of the adc, rst_en removed after four cycles
.option klu rshunt=1e10 reltol=1e-3 trtol=2 vntol=1e-5 abstol=1e-10 method=gear
.csparam half = {vddd/2}

* supply, clock and rst_en
vsupply_d vddd_source 0 {vddd}
rsupply_d vddd_source vddd 1
vclock clk_source 0 pulse(0 {vddd} 2n 0.5n 0.5n 49.5n 100n)
rclock clk_source clk 50
vrst_en rst_en 0 pwl(0 {vddd} 440n {vddd} 441n 0)

xphase clk rst_en p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb vddd 0 phase_gen

* wire loads of the adc
cw_p1 p1 0 30f
cw_p1b p1b 0 30f
cw_p1e p1e 0 30f
cw_p1eb p1eb 0 30f
cw_p2 p2 0 30f
cw_p2b p2b 0 30f
cw_p2e p2e 0 30f
cw_p2eb p2eb 0 30f
cw_amp1 amp1 0 30f
cw_amp1b amp1b 0 30f
cw_amp2 amp2 0 30f
cw_amp2b amp2b 0 30f
cw_rst rst 0 30f
cw_rstb rstb 0 30f
cw_ca ca 0 20f
cw_cb cb 0 20f

* gates of three pairs and the flash: switches, bootstrap inputs, comparator tails and the sub-adc dac gating
* Gate widths are summed per line and taken at 1.3 fF/um (NMOS) and 1.1 fF/um (PMOS), the mean
* gate capacitance over a full swing at tt with the channel near 0.6 V.
cg_p1 p1 0 24f
cg_p1b p1b 0 41f
cg_p1e p1e 0 13f
cg_p2 p2 0 17f
cg_p2b p2b 0 27f
cg_p2e p2e 0 8f
cg_amp1 amp1 0 36f
cg_amp2 amp2 0 36f
cg_rst rst 0 15f
cg_rstb rstb 0 10f
cg_ca ca 0 86f
cg_cb cb 0 58f

.control
set filetype=binary
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(amp1) v(amp1b) v(amp2) v(amp2b) v(rst) v(rstb) v(ca) v(cb) i(vsupply_d)
tran 1n 510n 0 2n

* crossings after the rising clk edge at 202 ns
meas tran r_p2e when v(p2e)=$&half fall=1 td=200n
meas tran r_p2eb when v(p2eb)=$&half rise=1 td=200n
meas tran r_cb when v(cb)=$&half rise=1 td=200n
meas tran r_p2 when v(p2)=$&half fall=1 td=200n
meas tran r_p2b when v(p2b)=$&half rise=1 td=200n
meas tran r_amp2 when v(amp2)=$&half fall=1 td=200n
meas tran r_amp2b when v(amp2b)=$&half rise=1 td=200n
meas tran r_rst_up when v(rst)=$&half rise=1 td=200n
meas tran r_rstb_dn when v(rstb)=$&half fall=1 td=200n
meas tran r_p1 when v(p1)=$&half rise=1 td=200n
meas tran r_p1b when v(p1b)=$&half fall=1 td=200n
meas tran r_p1e when v(p1e)=$&half rise=1 td=200n
meas tran r_p1eb when v(p1eb)=$&half fall=1 td=200n
meas tran r_rst_dn when v(rst)=$&half fall=1 td=200n
meas tran r_rstb_up when v(rstb)=$&half rise=1 td=200n
meas tran r_amp1 when v(amp1)=$&half rise=1 td=200n
meas tran r_amp1b when v(amp1b)=$&half fall=1 td=200n

* crossings after the falling clk edge at 252 ns
meas tran f_p1e when v(p1e)=$&half fall=1 td=250n
meas tran f_p1eb when v(p1eb)=$&half rise=1 td=250n
meas tran f_ca when v(ca)=$&half rise=1 td=250n
meas tran f_p1 when v(p1)=$&half fall=1 td=250n
meas tran f_p1b when v(p1b)=$&half rise=1 td=250n
meas tran f_amp1 when v(amp1)=$&half fall=1 td=250n
meas tran f_amp1b when v(amp1b)=$&half rise=1 td=250n
meas tran f_rst_up when v(rst)=$&half rise=1 td=250n
meas tran f_rstb_dn when v(rstb)=$&half fall=1 td=250n
meas tran f_p2 when v(p2)=$&half rise=1 td=250n
meas tran f_p2b when v(p2b)=$&half fall=1 td=250n
meas tran f_p2e when v(p2e)=$&half rise=1 td=250n
meas tran f_p2eb when v(p2eb)=$&half fall=1 td=250n
meas tran f_rst_dn when v(rst)=$&half fall=1 td=250n
meas tran f_rstb_up when v(rstb)=$&half rise=1 td=250n
meas tran f_amp2 when v(amp2)=$&half rise=1 td=250n
meas tran f_amp2b when v(amp2b)=$&half fall=1 td=250n

* end of amp2 at the next rising edge
meas tran n_p2e when v(p2e)=$&half fall=1 td=300n

* rst must stay low once rst_en is low
meas tran rst_disabled_peak max v(rst) from=445n to=510n

* intervals in ns, each taken after both clk edges
let lead_p1e = (f_p1 - f_p1e)*1e9
let lead_p2e = (r_p2 - r_p2e)*1e9
let hold_ca = (f_rst_up - f_ca)*1e9
let hold_cb = (r_rst_up - r_cb)*1e9
let rst_after_rise = (r_rst_dn - r_rst_up)*1e9
let rst_after_fall = (f_rst_dn - f_rst_up)*1e9
let rst_to_amp1 = (r_amp1 - r_rst_dn)*1e9
let rst_to_amp2 = (f_amp2 - f_rst_dn)*1e9
let net_amp1 = (f_p1e - r_amp1)*1e9
let net_amp2 = (n_p2e - f_amp2)*1e9
let p1_to_rst = (r_p1 - r_rst_up)*1e9
let p2_to_rst = (f_p2 - f_rst_up)*1e9
let gap_p2_p1 = (r_p1 - r_p2)*1e9
let gap_p1_p2 = (f_p2 - f_p1)*1e9
let gap_amp2_amp1 = (r_amp1 - r_amp2)*1e9
let gap_amp1_amp2 = (f_amp2 - f_amp1)*1e9

* largest crossing difference between each phase and its complement, in ps
let skew_p1 = max(abs(r_p1 - r_p1b), abs(f_p1 - f_p1b))*1e12
let skew_p1e = max(abs(r_p1e - r_p1eb), abs(f_p1e - f_p1eb))*1e12
let skew_p2 = max(abs(r_p2 - r_p2b), abs(f_p2 - f_p2b))*1e12
let skew_p2e = max(abs(r_p2e - r_p2eb), abs(f_p2e - f_p2eb))*1e12
let skew_amp1 = max(abs(r_amp1 - r_amp1b), abs(f_amp1 - f_amp1b))*1e12
let skew_amp2 = max(abs(r_amp2 - r_amp2b), abs(f_amp2 - f_amp2b))*1e12
let skew_rst = max(max(abs(r_rst_up - r_rstb_dn), abs(r_rst_dn - r_rstb_up)), max(abs(f_rst_up - f_rstb_dn), abs(f_rst_dn - f_rstb_up)))*1e12

* digital supply current over cycles 2 to 4
meas tran supply_d avg i(vsupply_d) from=102n to=402n
let supply_uw = -supply_d*$&half*2*1e6

echo "lead_ns = $&lead_p1e"
echo "lead_ns = $&lead_p2e"
echo "hold_ca_ns = $&hold_ca"
echo "hold_cb_ns = $&hold_cb"
echo "rst_ns = $&rst_after_rise"
echo "rst_ns = $&rst_after_fall"
echo "rst_to_amp_ns = $&rst_to_amp1"
echo "rst_to_amp_ns = $&rst_to_amp2"
echo "net_amp_ns = $&net_amp1"
echo "net_amp_ns = $&net_amp2"
echo "p1_to_rst_ns = $&p1_to_rst"
echo "p2_to_rst_ns = $&p2_to_rst"
echo "gap_p2_p1_ns = $&gap_p2_p1"
echo "gap_p1_p2_ns = $&gap_p1_p2"
echo "gap_amp2_amp1_ns = $&gap_amp2_amp1"
echo "gap_amp1_amp2_ns = $&gap_amp1_amp2"
echo "skew_p1_ps = $&skew_p1"
echo "skew_p1e_ps = $&skew_p1e"
echo "skew_p2_ps = $&skew_p2"
echo "skew_p2e_ps = $&skew_p2e"
echo "skew_amp1_ps = $&skew_amp1"
echo "skew_amp2_ps = $&skew_amp2"
echo "skew_rst_ps = $&skew_rst"
echo "rst_disabled_peak_v = $&rst_disabled_peak"
echo "supply_uw = $&supply_uw"
write phase_gen.raw
.endc
.end
