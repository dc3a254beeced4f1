# Finger count without its value

device MP1 w 8u l 2u ng
