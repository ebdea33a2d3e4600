# Code 0 lost with the gate parked at the conduction edge

With the gate parked where the pass device carries about 18 uA, the first wake at tt gave a step 0 of 0.11 LSB at 5 mA and 0.14 LSB at 0.5 mA, and step 2 of 1.5 LSB. From the park the gate still had to fall about 0.25 V to carry the 0.3 to 0.55 mA that code 0 needs (load, bleeder and decap charge). A linear EA moves the gate at gm1 x error / Cc, about 0.1 to 0.15 V/us for a 37.5 mV error, so code 0 was over before VOUT moved. The closed-loop speed at code 0 is lower still with the 5 mA load, because the pass stage's own gain falls to about 2.4 into 240 Ohm (loop bench, code 0 crossover 171 kHz against 298 kHz in NM).

We changed four things, each checked with the wake at all four corners:

- The park now holds the pass device at 0.24 to 0.53 mA over the corners (level shift of 2.1 kOhm instead of 9.5 kOhm), close to what code 0 needs.
- A clamp NMOS on VOUT, on with the park, takes that current and holds VOUT under 20 mV. It also empties a charged decap before SS starts.
- The EA sees code 0, not VSS, while the gate is parked, so it already pulls the right way when the park lets go.
- gm1 went from 52 to 58 uS at tt, and the bleeder from 100 to 200 uA to keep the SS loop margin.

Step 0 is now 0.62 to 0.85 LSB over the four corners and both loads, counted from VOUT at the end of the park (wake, with the feed-forward capacitor of the SS loop note). The smallest is at ss_1v62_0c and 5 mA.
