* ================================================================
* pfdcp.spice  behavioural PFD and charge pump, bench only
* ================================================================

* tristate PFD from XSPICE flops, pump as a controlled current
.subckt bpfdcp REF FB EN VCTRL VDD VSS icp=33e-6 treset=300p
Aadc [REF FB EN] [dref dfb den] adc_pfd
Aup  one dref zero rst_up up nup dff_pfd
Adn  one dfb  zero rst_dn dn ndn dff_pfd
Aand [up dn] both and_pfd
Aor1 [both nen] rst_up or_pfd
Aor2 [both nen] rst_dn or_pfd
Ainv den nen inv_pfd
Aone one one_gen
Azero zero zero_gen
Adac [up dn] [vup vdn] dac_pfd
Bcp VSS VCTRL i='icp*(v(vup) - v(vdn))'
.model adc_pfd adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dac_pfd dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model dff_pfd d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model and_pfd d_and(rise_delay={treset} fall_delay=20p)
.model or_pfd d_or(rise_delay=1p fall_delay=1p)
.model inv_pfd d_inverter(rise_delay=1p fall_delay=1p)
.model one_gen d_pullup
.model zero_gen d_pulldown
.ends bpfdcp
