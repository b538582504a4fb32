* VCO WITH THE ILFD
* Output is the ILFD clock, so f0 and kvco are taken at the VCO and halved.
* The output is a digital node. The oscillator places each edge by its
* integrated phase, so the edge times need no small step. load is what the
* varactors add to vctrl, as the loop bench measures it.
.subckt behavioural_vco vctrl clk f0=3.2e9 kvco=100e6 v0=0.9 load=0.6p
aosc vctrl clk vco_osc
cload vctrl 0 {load}
.model vco_osc d_osc(cntl_array=[-1 3]
+ freq_array=[{(f0 + kvco*(-1 - v0))/2} {(f0 + kvco*(3 - v0))/2}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.ends behavioural_vco

* PFD
* Tri-state with a delayed reset. rst holds both outputs low. The input
* bridges use one threshold, because a bridge output between in_low and
* in_high is unknown and a 0-x-1 edge clocks twice.
.subckt behavioural_pfd ref div rst up upb dn dnb vdd vss treset=200e-12 vsupply=1.8
ain [ref div rst vdd] [ref_d div_d rst_d one_d] pfd_in
aup one_d ref_d null clear_d up_d upb_d pfd_ff
adn one_d div_d null clear_d dn_d dnb_d pfd_ff
aboth [up_d dn_d] both_d pfd_and
aclear [both_d rst_d] clear_d pfd_or
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_out
.model pfd_in adc_bridge(in_low={vsupply/2} in_high={vsupply/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_ff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12
+ rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay={treset} fall_delay=1e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_out dac_bridge(out_low=0 out_high={vsupply} t_rise=30e-12 t_fall=30e-12)
.ends behavioural_pfd

* CHARGE PUMP
* Up and down currents and the offset sink are the values measured in the
* loop bench's own run. ib is loaded but not used.
.subckt behavioural_cp up upb dn dnb out ib vdd vss iup=100e-6 idn=100e-6 ioff=0
bpump vss out i={(iup*v(up, vss) - idn*v(dn, vss))/v(vdd, vss) - ioff}
rib ib vss 10k
.ends behavioural_cp

* LOOP FILTER
* hold is not modelled, so that a preset pump node survives the start.
.subckt behavioural_lpf in vctrl hold vdd vss r1=20k c1=100p c2=2.2p r3=10k c3=0.75p
rzero in zero {r1}
czero zero vss {c1}
cpole in vss {c2}
rpole in vctrl {r3}
cpole3 vctrl vss {c3}
rhold hold vss 1meg
.ends behavioural_lpf
