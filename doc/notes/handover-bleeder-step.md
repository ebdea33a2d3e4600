# Bleeder release lifted VOUT at the handover

With the bleeder raised to 200 uA and released at the SS to NM handover, the wake at 0.5 mA overshot the 20 mV limit at tt and ff_1v98_85c. Removing 200 uA from a 0.5 mA load is a 40% load step, and VOUT rose until the loop took it back.

The bleeder is needed only on the low codes, where the pass device would otherwise carry tens of uA. The sequencer now releases it at the start of code 8 (VOUT going from 0.6 V to 0.675 V), where the lift adds to a rising step instead of standing on the settled output. The handover overshoot is held by the handover_overshoot row of the wake, and the step at code 8 by the ramp row. Their figures are in the datasheet's electrical characteristics (doc/datasheet.md).
