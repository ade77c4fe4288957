* ============================================================
* trim16.inc  trim pins held at code 16
* ============================================================
* Each pin is driven through 1 kohm, trim4 from the supply source and the others from ground, as a pad driver
* or a fuse bank would hold them.
Rt0   trim0 0     1k
Rt1   trim1 0     1k
Rt2   trim2 0     1k
Rt3   trim3 0     1k
Rt4   trim4 vsrc  1k
