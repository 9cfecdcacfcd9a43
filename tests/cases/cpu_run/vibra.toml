[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[bench]]
name = "loop"
command = "python3 -m vibra.loop"

[[bench]]
name = "pump"
command = "python3 -m vibra.pump"

[[bench]]
name = "logic"
command = "python3 -m vibra.logic"
no_corners = "the controller RTL alone"

[[fault]]
name = "pump_fault"
patch = "tests/faults/pump_fault.patch"
fails = "spec:pump_offset"

[[fault]]
patch = "tests/faults/logic_fault.patch"
fails = "spec:logic_failures"
