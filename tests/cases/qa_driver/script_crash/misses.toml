# The crashing case is listed, which must not excuse it
[[miss]]
case = "pin_grid/script_stops"
reason = "listed to show that a listed case whose script crashes still fails"
