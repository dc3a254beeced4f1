# Small sizing for the reader tests

point vrect 1.8
point trip 25m

device MP1 w 8u l 2u ng 4
device MP2 w 8u l 2u ng 4
device QCTAT a 2p p 6u
