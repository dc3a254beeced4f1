[[spec]]
name = "first"
max = 0x10
