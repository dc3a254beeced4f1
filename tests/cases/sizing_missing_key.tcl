# MP2 has no finger count

device MP1 w 8u l 2u ng 4
device MP2 w 8u l 2u
