* Mitlux offset at 32 pF, zero-light Vdiff in the first frame after power-up

.param banks = 4
.include benches/offset_read.spice
