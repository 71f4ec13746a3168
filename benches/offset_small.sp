* Mitlux offset at 8 pF, zero-light Vdiff in the first frame after power-up

* pull both cap_sel lines low against the fixture's 1 kOhm pull-ups, cap_sel = 0
rcap0_low cap0 0 10
rcap1_low cap1 0 10

.param banks = 1
.include benches/offset_read.spice
