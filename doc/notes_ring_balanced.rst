Ring with both edges starved
============================

Starving the pull-ups as well, through a pfet_01v8 mirror of a replica of the
ring's own starving device, was tried to centre the switching threshold. With
equal pull-up and pull-down currents the oscillation decayed within a few
cycles into a small swing (about 0.45 to 0.75 V at 1.2 V). Between the two
switch thresholds both switches conduct, the output sees the difference of two
equal currents and the stage has no gain there. The mirror node also took
about 200 us to settle from the replica's nanoamps.

The idea was dropped in favour of a restoring inverter after each NMOS-starved
stage (see the note on ring swing).
