.subckt comp_fine inp inn clk vbias out vdd vss
* Deliberate test stub: an ideal flip-flop whose trip lies at +50 mV, beyond the search range.
Bsign sgn vss V = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - 50m) / 1u))
Ain [sgn clk] [dsgn dclk] stub_adc
Aff dsgn dclk dnull dnull dq dqb stub_ff
Aout [dq] [out] stub_dac
.model stub_adc adc_bridge(in_low=0.599 in_high=0.601 rise_delay=1p fall_delay=1p)
.model stub_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=2n fall_delay=2n)
.model stub_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p)
Anull dnull stub_zero
.model stub_zero d_pulldown(load=1e-15)
.ends comp_fine
