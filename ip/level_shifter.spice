* Level shifter, dvdd to vdda

.subckt level_shifter in out outb dvdd vdda vssa

* Input pull-downs
* xn2 is common-gate with its source on in, so it pulls nb down when in falls and no
* complement has to be made on dvdd. The driving cell sinks the discharge of nb.
xn1 na in vssa vssa sg13_hv_nmos w=6u l=0.6u ng=2     $ beats the latch at 1.08 V gate drive, ss and sf at -40 C
xn2 nb dvdd in vssa sg13_hv_nmos w=12u l=0.6u ng=4    $ twice xn1 for its source drop and the slower latch edge it starts

* Cross-coupled latch
xp1 na nb vdda vdda sg13_hv_pmos w=0.5u l=2u           $ long and narrow so the pull-downs win at 3.6 V
xp2 nb na vdda vdda sg13_hv_pmos w=0.5u l=2u           $ same as xp1

* Keeper on na
* When in falls, xn1 turns off and pushes its channel charge into na while xp1 is still
* off, which took na 0.32 V below vssa and put 3.92 V on the gate of xp3 at ff and -40 C.
* xk holds na low until xn2 has pulled nb down, and then hands over to xp1.
xk na nb vssa vssa sg13_hv_nmos w=2u l=0.6u            $ 4u gave no less undershoot and a slower fall

* Output drivers
* The NMOS is sized up against the PMOS so that the late pull-up edge of the latch is
* seen early, which keeps the rise and fall delays of out within about 1 ns.
xn3 out na vssa vssa sg13_hv_nmos w=6u l=0.6u ng=2     $ fall edge into 0.5 pF, skewed low threshold
xp3 out na vdda vdda sg13_hv_pmos w=2u l=0.5u          $ rise edge into 0.5 pF
xn4 outb nb vssa vssa sg13_hv_nmos w=6u l=0.6u ng=2    $ same as xn3
xp4 outb nb vdda vdda sg13_hv_pmos w=2u l=0.5u         $ same as xp3

.ends level_shifter
