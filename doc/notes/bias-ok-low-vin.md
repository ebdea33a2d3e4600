# bias_ok floated up at low VIN

At low VIN, before the bias could run, the lvt copy mirror of the sense leaked more than its sink, and the short PMOS devices of the output gates won the leakage contest, so bias_ok drifted high.

The copy mirror is now a standard-threshold PMOS, and the logic is a NAND with a weak pull-up in the output inverter, so bias_ok stays low until the core runs. The slow VIN ramp with EN high in the bias bench covers this case at every corner.
