* ABS07W motional model with the board stray across the pins
* preset is the XIN peak amplitude to start from: a 1 us current pulse across
* cm leaves the motional capacitor charged as at that amplitude, which needs no
* initial condition and so no uic. The same charge is taken across the pins in
* the same microsecond, because otherwise the oscillation centres on a pin
* offset as large as the amplitude and the XIN mean jumps by the preset.
* The pulse period is far longer than any run, so the preset fires once.
.subckt crystal xin xout preset=0 kick=1u
rm xin m1 70k
lm m1 m2 6.94k
cm m2 xout 3.4f
c0 xin xout 1.3p
cstray xin xout 1.5p
ipreset xout m2 pulse(0 {2 * preset * (2.8p + 11p) / 1u} {kick} 10n 10n {1u - 10n} 1k)
ibalance xin xout pulse(0 {2 * preset * (2.8p + 11p) / 1u} {kick} 10n 10n {1u - 10n} 1k)
.ends crystal
