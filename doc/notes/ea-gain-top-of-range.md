# EA gain at the top of its output range

At the top of the output range (VIN - 0.15 V) the PMOS cascode load has only 0.15 V across it. The first load ran in moderate inversion with too much of that voltage on the mirror device, and the gain there fell well short of the 40 dB that we aimed for.

The cascode bias diode now leaves the mirror devices more than 4 UT at ss_1v62_0c, and all four load devices run in weak inversion, so the stack needs little more than 8 UT. With the first EA's sizes the gain at VIN - 0.15 V was still short of 40 dB at the two 85 C corners. With that little headroom the load's output resistance is set by its current and the thermal voltage, whatever its size, and less current would cost slew. The gate sits at VIN - 0.15 V only while the pass device is nearly off, where no row is measured, so we have left it.

The ldo_ea_dc block bench prints this gain as gain_hi_db, and the ea_headroom row holds every EA device above 4 UT (see the note on EA headroom at ss_1v62_0c).
