# Levels bench: code 0 did not settle

The first levels bench put the regulator in SS from time zero with EN rising at 0.2 us. With no SD phase the pass gate started wherever the operating point left it, and the EA needed several microseconds to bring it back. Code 0 read well under its 75 mV, and the 3-sigma DNL over 20 samples at tt came out over the 0.25 LSB limit.

This was a bench fault, not a circuit one. The bench now follows the sequencer's order of states, with SD held to 0.9 us and SD waiting to 2 us. The codes then follow with the test-mode bench's holds (6 us for codes 0 to 3, 3 us after), and the note "Code error on the levels bench" compares the two benches. The DNL is held by the ramp_dnl row of the levels bench, and its figure is in the datasheet's electrical characteristics (doc/datasheet.md).
