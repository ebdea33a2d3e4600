# VOUT above 1.2 V with EN high while VIN rises

With EN tied to a VIN that ramps slowly, bias_ok rose while VIN was still below the input range, so the staircase ran there. READY then rose with VOUT out of regulation, and VOUT went above 1.2 V before VIN reached the range. DC sweeps of VIN in NM, with the dropout bench's conditions, showed the same rise on the way down, above the point that the dropout row reports. These runs were made by hand and are not kept in the project, so this note gives no figures.

The cause is in the EA, not the pass device. Its PMOS input pair has 0.6 V on its gates and needs its source-gate voltage plus the tail source's headroom below VIN. Below the input range the tail runs out of headroom first, the pair starves, the folded cascode pulls the pass gate towards VSS and VOUT follows VIN upward until VIN itself nears 1.2 V. The part has no under-voltage lock-out, and bias_ok only tells that the bias runs, not that VIN is in range.

The fix is a condition of use: EN stays low until VIN is within 1.62 to 1.98 V (datasheet, Conditions of use and Pins). The dropout row is described as what it measures, the fall of VOUT by 2% on a falling VIN sweep, and not as the least VIN of regulation. No bench of the project holds either case, and no circuit was changed.
