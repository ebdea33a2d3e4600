# Levels bench: code 0 did not settle

The first levels bench put the regulator in SS from time zero with EN rising at 0.2 us. With no SD phase the pass gate started wherever the operating point left it, and the EA needed several microseconds to bring it back, so code 0 read 35 to 60 mV instead of 75 mV and the 3-sigma DNL came out at 0.51 LSB over 20 samples at tt.

This was a bench fault, not a circuit one. The bench now drives the same sequence as the sequencer, SD held to 0.9 us, SD waiting to 2 us, then code 0 for 3.5 us, and the 3-sigma DNL is 0.060 LSB (levels, tt, 20 samples).
