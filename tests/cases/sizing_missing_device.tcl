# MP2 is left out

device MP1 w 8u l 2u ng 4
