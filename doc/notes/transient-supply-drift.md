# False supply current drift in transient runs

With ngspice's default trapezoidal integration, idle logic nodes rang and the VIN current drifted by up to 0.7 uA over tens of microseconds while every node was steady. That would corrupt a quiescent current taken from a transient.

The bias benches use `method=gear`, which agrees with the operating point. Every bench that reads a current from a transient should do the same.
