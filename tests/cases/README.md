# Test cases

| File | Made by | Used for |
|---|---|---|
| ramp.cir | written for the tests | the deck that writes ramp.raw |
| ramp.raw | `ngspice -b ramp.cir` in this folder (generated) | a binary raw file whose 100 mV crossing is at 0.7 ns |
| sweep.cir | written for the tests | the deck that writes sweep.raw and bitline.raw |
| sweep.raw | `ngspice -b sweep.cir` in this folder (generated) | two wordline levels of a bitcell sweep whose currents have known linear coefficients |
| bitline.raw | `ngspice -b sweep.cir` in this folder (generated) | two bit-line levels of the same sweep, for a3 |
| read_path_probe.sv | written for the tests | a top that loads a parameter file into the read-path model and prints one read |
