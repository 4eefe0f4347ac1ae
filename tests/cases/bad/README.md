# Malformed inputs (`tests/cases/bad/`)

One small file per failure class; `tests/bad/run_cases.py` (ctest `bad_inputs`) runs
each through `rotlay` and checks exit status 2, the error line the case names, and that
nothing was written. Each file starts with:

```
# run: <rotlay arguments>        {case} {root} {tech} {out} {cmd} are filled in
# tech: <file> replace|append|delete <regex> [=> <line>]   (edits a copy of tech/sky130)
# expect: <FILE>:<LINE>: <text the message contains>       or <FILE>: byte <N>: <text>
```

`{tech}` is a private copy of `tech/sky130` after the `tech:` edits and `{edit}` the line
the last edit touched (a deleted line is missed at the end of the file); `{out}` lies in
an empty working folder that must stay empty. `.gdst` cases are GDSII streams written
as text (`tests/bad/gdstext.py`), assembled at test time, so no GDS is committed.

Prefixes name the reader: `stick_`, `rules_`, `layers_`, `stdcell_`, `graph_`, `grid_`,
`slice_`, `gds_`, `cmdline_` (options), `input_` (files that cannot be read), `output_`
(a good cell and a bad one in one run: nothing of the good one may appear).
`run_cases.py --selftest` damages the expected line and the expected text of every
case, and runs a valid stick posing as a bad case; it passes only if every damaged case
is rejected (ctest `bad_inputs_selftest`).
