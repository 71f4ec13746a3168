* Core test fixture

.include ip/bias.spice
.include ip/level_shifter.spice
.include ip/integrator.spice
.include ip/s2d.spice
.include ip/core.spice

* frame times of the sequencer, first frame at 10.5 us, window set by the deck
.param frame_start = 10.5u
.param frame = {window + 14u}
.param reset_end = {frame_start + 5u}
.param window_open = {reset_end}
.param window_close = {window_open + window}
.param sample_edge = {window_close + 8u}
.param track_start = {window_close - 8u}
.csparam frame_start = {frame_start}
.csparam frame = {frame}
.csparam sample_edge = {sample_edge}
.csparam half_dvdd = {dvdd / 2}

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

* drive the frame lines for two frames, 5 ns edges through 50 Ohm
* Each edge is centred on its clock time, and reset stays high from power-up as the sequencer's does.
vreset reset_pin 0 pwl(0 0 5u {dvdd}
+ {reset_end - 2.5n} {dvdd} {reset_end + 2.5n} 0
+ {frame_start + frame - 2.5n} 0 {frame_start + frame + 2.5n} {dvdd}
+ {reset_end + frame - 2.5n} {dvdd} {reset_end + frame + 2.5n} 0
+ {frame_start + 2 * frame - 2.5n} 0 {frame_start + 2 * frame + 2.5n} {dvdd})
rreset reset_pin reset_lv 50
vintegrate integrate_pin 0 pwl(0 0
+ {window_open - 2.5n} 0 {window_open + 2.5n} {dvdd} {window_close - 2.5n} {dvdd} {window_close + 2.5n} 0
+ {window_open + frame - 2.5n} 0 {window_open + frame + 2.5n} {dvdd} {window_close + frame - 2.5n} {dvdd} {window_close + frame + 2.5n} 0)
rintegrate integrate_pin integrate_lv 50

* select 32 pF from the first frame on, cap_sel = 3
ven1 en1_pin 0 pwl(0 0 {frame_start - 2.5n} 0 {frame_start + 2.5n} {dvdd})
ren1 en1_pin en1_lv 50
ven2 en2_pin 0 pwl(0 0 {frame_start - 2.5n} 0 {frame_start + 2.5n} {dvdd})
ren2 en2_pin en2_lv 50
ven3 en3_pin 0 pwl(0 0 {frame_start - 2.5n} 0 {frame_start + 2.5n} {dvdd})
ren3 en3_pin en3_lv 50

* bias and level shifters as in the channel
xbias ibias vbn vbp vbcn vbcp vdda 0 bias
xlsreset reset_lv reset resetb dvdd vdda 0 level_shifter
xlsintegrate integrate_lv integrate integrateb dvdd vdda 0 level_shifter
xlsen1 en1_lv en1 en1b dvdd vdda 0 level_shifter
xlsen2 en2_lv en2 en2b dvdd vdda 0 level_shifter
xlsen3 en3_lv en3 en3b dvdd vdda 0 level_shifter

* estimated wire loads of the channel's switch lines
cw_reset reset 0 300f
cw_resetb resetb 0 300f
cw_integrate integrate 0 300f
cw_integrateb integrateb 0 300f
cw_en1 en1 0 300f
cw_en1b en1b 0 300f
cw_en2 en2 0 300f
cw_en2b en2b 0 300f
cw_en3 en3 0 300f
cw_en3b en3b 0 300f

* add the photodiode junctions
cpdlit pd_lit 0 10p
cpddark pd_dark 0 10p

* place the core
xcore pd_lit pd_dark vcm reset resetb integrate integrateb en1 en1b en2 en2b en3 en3b outp outn vbn vbp vbcn vbcp vdda 0 core
