# Parallel layout builds race on the kit's temporary file

## Symptom
On a clean clone, CI at beef151 failed in the faults step of signoff/nair.toml. The build of
the planted fault startup_kick_ramp stopped in the kit's PCell library with
`FileNotFoundError: ... '/tmp/via_stack_code_pre.py'`, so signoff counted the fault as not
caught. The same tree had passed at e1002b6.

## Cause
signoff builds the three planted faults of nair.toml at the same time, each with `make layout`
in its own copy of the project. When the kit's PCell library loads, it preprocesses
via_stack_code.py into a fixed file name in the system's temporary folder, imports it and
deletes it. Two KLayout processes that start together share that name, and one deletes the
file while the other is still importing it. Whether it happens depends on timing alone.

## Fix
`make layout` runs KLayout with TMPDIR set to a fresh folder from `mktemp -d`, which it
removes afterwards, so each build has its own copy of the preprocessed file. The layout
itself does not change.

## Runs
The failure was printed by the CI run on beef151 (exit 2 after 732 s). The fix was run with
three `make layout` builds started together in three copies of the project.
