# The pass device in the ramp model

We first wrote the pass device as a least-squares polynomial in log drain current over gate and VOUT, fitted to the pass block's sweep (gate in 10 mV steps, VOUT in 25 mV steps, VOUT at least 0.3 V below VIN). Low orders missed the sweep badly near the conduction edge, and the high orders that came close were ill-conditioned and still missed it by a few percent at the edges of the range. The error fed straight into the gate voltage in SS and into the inrush.

The model now keeps the sweep itself, taken as the current into VOUT less its value with the gate at VIN (the divider's), and interpolates it bilinearly in log current, so it is exact at the grid points and the slopes that the integrator needs come from the same cells. The grid is set by PASS_GATE_STEP_V and PASS_VOUT_STEP_V in model/calibrate.py. The current is read at VOUT rather than at VIN, because the current buffer's supply current also varies with the gate.
