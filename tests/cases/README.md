# Test cases

| File | Made by | Used for |
|---|---|---|
| ramp.cir | written for the tests | the deck that writes ramp.raw |
| ramp.raw | `ngspice -b ramp.cir` in this folder (generated) | a binary raw file whose 100 mV crossing is at 0.7 ns |
