* Sequencer co-simulation drive

.subckt sequencer_drive clk rst_n tint0 tint1 tint2 cap0 cap1 reset integrate track en1 en2 en3 valid dvdd vss

* Sample the logic inputs
* Bits go to the RTL ports in declaration order, and a vector takes its most significant bit first.
ain [%vd(clk vss) %vd(rst_n vss) %vd(tint2 vss) %vd(tint1 vss) %vd(tint0 vss) %vd(cap1 vss) %vd(cap0 vss)]
+ [d_clk d_rst_n d_tint2 d_tint1 d_tint0 d_cap1 d_cap0] seq_in
.model seq_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* Run the compiled RTL
aseq [d_clk d_rst_n d_tint2 d_tint1 d_tint0 d_cap1 d_cap0]
+ [d_reset d_integrate d_track d_en3 d_en2 d_en1 d_valid] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* Convert the outputs
* The bridges give 1 ns edges unless told, and their levels must track the corner's dvdd.
aout [d_reset d_integrate d_track d_en1 d_en2 d_en3 d_valid]
+ [%vd(a_reset vss) %vd(a_integrate vss) %vd(a_track vss) %vd(a_en1 vss) %vd(a_en2 vss) %vd(a_en3 vss) %vd(a_valid vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=2n t_fall=2n

* Buffer onto dvdd
xbuf_reset reset a_reset dvdd vss sg13g2_buf_1
xbuf_integrate integrate a_integrate dvdd vss sg13g2_buf_1
xbuf_track track a_track dvdd vss sg13g2_buf_1
xbuf_en1 en1 a_en1 dvdd vss sg13g2_buf_1
xbuf_en2 en2 a_en2 dvdd vss sg13g2_buf_1
xbuf_en3 en3 a_en3 dvdd vss sg13g2_buf_1
xbuf_valid valid a_valid dvdd vss sg13g2_buf_1

.ends sequencer_drive
