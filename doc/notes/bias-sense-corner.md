# bias_ok trip point did not follow the resistor corner

A first sweep of the sense with an ideal resistor as its sink put the trip well under half of the final current at ff_1v98_85c. The core current follows the res_high_po corner, and the ideal sink did not.

The sink degeneration is now made of the same res_high_po unit as the core resistor, so both move together and the trip ratio no longer depends on the resistor corner. No kept bench measures the trip ratio. The bias bench shows its effect as bias_ok_us, the delay from EN to bias_ok.
