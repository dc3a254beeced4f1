# MP1 given twice

device MP1 w 8u l 2u ng 4
device MP1 w 9u l 2u ng 4
