* Whole-channel test fixture

.include benches/sequencer_drive.spice
.include ip/integrator.spice
.include ip/s2d.spice
.include ip/core.spice
.include ip/sample_hold.spice
.include ip/channel.spice
.include benches/channel_drive.spice
