# bias_ok floated up at low VIN

Below about 0.7 V of VIN, the lvt copy mirror of the sense leaked more than its sink, and the short PMOS devices of the output gates won the leakage contest, so bias_ok drifted high before the bias could run.

The copy mirror is now a standard-threshold PMOS, the logic is a NAND with a weak pull-up in the output inverter, and bias_ok stays low until the core runs at VIN of 1.0 to 1.2 V (bias bench, VIN ramp, four corners).
