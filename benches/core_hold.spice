* Hold and ADC loads on the core fixture

.include ip/sample_hold.spice

* drive track for two frames, 5 ns edges through 50 Ohm
vtrack track_pin 0 pwl(0 0
+ {track_start - 2.5n} 0 {track_start + 2.5n} {dvdd} {sample_edge - 2.5n} {dvdd} {sample_edge + 2.5n} 0
+ {track_start + frame - 2.5n} 0 {track_start + frame + 2.5n} {dvdd} {sample_edge + frame - 2.5n} {dvdd} {sample_edge + frame + 2.5n} 0)
rtrack track_pin track_lv 50
.csparam next_track = {track_start + frame}
xlstrack track_lv track trackb dvdd vdda 0 level_shifter
cw_track track 0 200f
cw_trackb trackb 0 200f

* place the hold and the ADC loads
xhold outp outn out_p out_n track trackb vbn vbp vbcn vbcp vdda 0 sample_hold
cloadp out_p 0 5p
cloadn out_n 0 5p
