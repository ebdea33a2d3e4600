# bias_ok pulsed at EN rise

bias_ok was first a NOR of the start-up gate and the complement of EN. At EN rise the complement fell before the start-up gate rose, so bias_ok pulsed high for a moment with no bias current. A pulse like that can release the sequencer's reset too early.

bias_ok is now a NAND of the sense node and EN, followed by an inverter. The sense node is held low while EN is low, so every input of the gate starts at its off value and there is no race. The dead start from EN in the bias bench covers this case at every corner.
