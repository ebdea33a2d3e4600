# Code 0 lost with the gate parked at the conduction edge

With the gate parked at the pass device's conduction edge, the first wake at tt lost code 0 at both loads. Step 0 came out far under the 0.5 LSB that the ramp row counts as a good step, and a later step made up the difference. From the park the gate still had a long way to fall before the pass device carried what code 0 needs (load, bleeder and decap charge). A linear EA moves the gate at gm1 times the error over Cc, and for half an LSB of error at fb that was too slow, so code 0 was over before VOUT moved. The closed loop at code 0 is slower still with the 5 mA load, because the pass stage's own gain is small into 240 Ohm. The loop bench prints the code-0 crossover as ss0_crossover_khz.

We changed four things, each checked with the wake at all four corners:

- The park now holds the pass device near the current that code 0 needs, with a level shift of 2.1 kOhm instead of 9.5 kOhm.
- A clamp NMOS on VOUT, on with the park, takes that current and holds VOUT near 0 V. It also empties a charged decap before SS starts.
- The EA sees code 0, not VSS, while the gate is parked, so it already pulls the right way when the park lets go.
- gm1 was raised, and the bleeder went from 100 to 200 uA to keep the SS loop margin.

Step 0 is now counted from VOUT at the end of the park. The wake prints it as step_0_lsb, and the ramp row holds every step between 0.5 and 1.5 LSB at every corner and both loads. Its figure is in the datasheet's electrical characteristics (doc/datasheet.md).
