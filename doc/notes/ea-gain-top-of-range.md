# EA gain at the top of its output range

With 0.15 V across the PMOS cascode load at the top of the output range, the first load ran in moderate inversion with 0.33 V on the mirror device and gave 33 dB at VIN - 0.15 V. The cascode bias diode now leaves about 0.1 V across the mirror device and all four load devices are 80/1 in deep weak inversion, which gives 39.7 dB at tt (ldo_ea_dc block bench).

This is still short of the 40 dB aimed for at the two 85 C corners (35.5 dB at ff_1v98_85c). With that little headroom the load's output resistance is set by its current and the thermal voltage, whatever its size, and less current would cost slew. The gate sits at VIN - 0.15 V only while the pass device is nearly off, where no row is measured, so we have left it.
