# MP1 width given twice on one line

device MP1 w 8u l 2u ng 4 w 9u
