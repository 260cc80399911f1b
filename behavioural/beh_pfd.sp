* ==============================================================================
* beh_pfd.sp : behavioural tri-state PFD, for loop studies only
* ==============================================================================

.subckt beh_pfd vdd vss ref div en up dn slip
Aadc [ref div en] [ref_d div_d en_d] adc
Aup  one_d ref_d nul_d rst_d up_d upb_d dff
Adn  one_d div_d nul_d rst_d dn_d dnb_d dff
Aand [up_d dn_d] both_d and2
Anen en_d enb_d inv1
Aor  [both_d enb_d] rst_d or2
Aone one_d high
Anul nul_d low
Adac [up_d dn_d] [up dn] dac
Rslip slip vss 1meg
.model adc  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-13 fall_delay=1e-13)
.model dac  dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model dff  d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model and2 d_and(rise_delay=40p fall_delay=40p)
.model or2  d_or(rise_delay=1e-13 fall_delay=1e-13)
.model inv1 d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model high d_pullup
.model low  d_pulldown
.ends beh_pfd
