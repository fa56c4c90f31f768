# Design failures

Each entry is a failure met while the macro was designed, with its cause and the fix that was taken.

## Crystal preset dragged the XIN bias

An initial condition on the motional nodes was used to start envelope runs at a given amplitude. The operating point then held those nodes, and through Lm and Rm at DC it pulled XIN away from its bias point. The preset is now a 1 us current pulse across Cm, which leaves the motional capacitor charged as at the wanted amplitude and needs no initial condition on the crystal.

## Calibration logic ignored a reset held from time zero

In d_cosim, a reset that is low from the first time point gave the Verilator model no falling edge, so the asynchronous reset never acted and the outputs stayed unknown. The model is built with `--x-initial-edge`, so that a reset low at time zero acts as it does in silicon.

## Pseudo-resistor far above its range

A long-channel gate-to-source-tied pfet_01v8 leaks so little that the pair measured hundreds of GOhm at ff_hot, and the XIN mean could not follow a code step within a dwell. The pair uses minimum-length devices (w = 1 um, l = 0.18 um), which gives 1.57 GOhm at ff_hot, at the bottom of the intended 1 to 2 GOhm.

## Reset switch leaked out of XIN

With the bulk of the nfet reset switch on VSS, the simulator's minimum junction conductance from each source and drain to bulk drew picoamperes out of XIN, more than the open pseudo-resistor can return at tt and ss_cold. Each switch device sits in an isolated p-well tied to XIN.
