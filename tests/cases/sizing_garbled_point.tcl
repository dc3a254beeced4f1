# Trip with two decimal points

point trip 2.5.0m
