# bias_ok trip point did not follow the resistor corner

A first sweep of the sense with an ideal resistor as its sink put the trip at a third of the final current at ff_1v98_85c, because the core current follows the res_high_po corner and the ideal sink did not.

The sink degeneration is now made of the same res_high_po unit as the core resistor, so both move together. The trip stays at 43 to 53% of final over the four corners.
