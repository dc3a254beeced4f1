# Trip with two values

point trip 25m 30m
