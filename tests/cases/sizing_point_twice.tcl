# Trip given twice

point trip 25m
point trip 30m
