# False supply current drift in transient runs

With ngspice's default trapezoidal integration, idle logic nodes rang and the VIN current drifted slowly over tens of microseconds while every node was steady. That would corrupt a quiescent current taken from a transient.

The benches that read a current from a transient (bias, bias_supply, wake and reentry) use `method=gear`, which agrees with the operating point. Every new bench that reads a current from a transient should do the same.
