kind = "analog"

[[corner]]
name = "tt_27
process = "tt"
