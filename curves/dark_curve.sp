* Mitlux dark-current shift, 0 then dark_step on both diodes at full scale

.include benches/dark_step.spice
