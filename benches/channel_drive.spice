* Whole-channel supplies, logic and loads

* solve with KLU
* It ran the channel bench at ss 2.4 times faster than the default sparse solver,
* with the same figures. No bench that includes this fixture runs .noise, which KLU breaks.
.option klu

* ramp the supplies from zero
vvdda vdda_pin 0 pwl(0 0 5u {vdd})
rvdda vdda_pin vdda 0.5
vdvdd dvdd_pin 0 pwl(0 0 5u {dvdd})
rdvdd dvdd_pin dvdd 0.5
vvcm vcm_pin 0 pwl(0 0 5u {1.5 + 0})
rvcm vcm_pin vcm 100
ibias vdda ibias {10u + 0}
ribias vdda ibias 100meg

* drive the clock through 50 Ohm with 5 ns edges, release rst_n at 8 us
vclk clk_pin 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
rclk clk_pin clk 50
vrstn rstn_pin 0 pwl(0 0 8u 0 8.005u {dvdd})
rrstn rstn_pin rst_n 50

* select full scale, tint_sel = 7 and cap_sel = 3
rtint0 dvdd tint0 1k
rtint1 dvdd tint1 1k
rtint2 dvdd tint2 1k
rcap0 dvdd cap0 1k
rcap1 dvdd cap1 1k

* run the sequencer in co-simulation, with kit buffers on dvdd
xsequencer clk rst_n tint0 tint1 tint2 cap0 cap1 reset_lv integrate_lv track_lv en1_lv en2_lv en3_lv valid dvdd 0 sequencer_drive

* add the photodiode junctions
cpdlit pd_lit 0 10p
cpddark pd_dark 0 10p

* place the channel and the ADC loads
xchannel vdda 0 dvdd vcm ibias pd_lit pd_dark reset_lv integrate_lv track_lv en1_lv en2_lv en3_lv out_p out_n channel
cloadp out_p 0 5p
cloadn out_n 0 5p

.csparam half_dvdd = {dvdd / 2}
