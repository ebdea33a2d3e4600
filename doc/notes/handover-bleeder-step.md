# Bleeder release lifted VOUT at the handover

With the bleeder raised to 200 uA and released at the SS to NM handover, the wake at 0.5 mA overshot by 20.5 mV at tt and 28.4 mV at ff_1v98_85c against the 20 mV limit. Removing 200 uA from a 0.5 mA load is a 40% load step, and the loop needs about half a microsecond to take it back.

The bleeder is needed only on the low codes, where the pass device would otherwise carry tens of uA. The sequencer now releases it at the start of code 8 (VOUT of 0.6 V going to 0.675 V, 0.28 mA in the 0.5 mA load), where the lift simply adds to a rising step and is settled by the end of the code. The handover overshoot is now at most 3.4 mV over the four corners (wake).
