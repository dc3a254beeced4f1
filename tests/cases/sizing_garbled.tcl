# Width with a unit the reader does not know

device MP1 w 8x l 2u ng 4
