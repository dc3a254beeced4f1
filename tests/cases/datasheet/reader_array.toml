[[spec]]
name = "first"
corners = ["tt",
    "ss_cold"]
