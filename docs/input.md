<!-- SPDX-License-Identifier: Apache-2.0 -->
# What Yaps does with bad input

A mistyped option, a foreign unit, an unwritable folder or a damaged file ends in an error with an id
(`[ERROR CLI-0041] ...`) that names the input and what was expected, before any deck runs where it can be
known then; a run never writes a Liberty file from input it could not read as meant. Input errors exit 2,
faults of ours or of a tool exit 1, a gate that fails exits 3.

## Numbers
Every number a user types (options, condition files, SDC, fault files, `yaps_condition`) is read by one
function (`util/NumberText`): the whole text must be a finite number. `nan`, `inf`, `1e999` and `12abc` are
refused by name (`'nan' is not a finite number`, `'abc' is not a number`), then the range is checked
(`'400.01' lies outside -273..400`). Range checks alone would let NaN through: every comparison with NaN is
false, and ngspice drops a `let` of NaN, which once gave the nominal tables under a `n+nanmV` name.
Command-line errors (CLI11's and ours) print `[ERROR CLI-0041] yaps <command>: <what>` and exit 2; an unknown
command is named (`CLI-0040`). `--cells` takes `all` or a comma list; blanks around names are allowed
("a, b"), an empty list or item is refused (`CLI-0015`, `CLI-0016`), a name given twice runs once with a
warning (`CLI-0017`).

## Liberty files
- Units (`liberty/LibertyUnits`): every unit the Liberty reference allows for time, capacitance, voltage,
  current, resistance and leakage power is read and every value converted on reading into Yaps's units (ns,
  pF, V, pJ, nW, mA, kohm); the header in memory then names those units, so a value is never carried in one
  unit and labelled in another. Any other unit is refused (`LIB-0111`).
- Numbers in a Liberty file must be finite (`LIB-0116`, naming file, line and attribute); groups nest at most
  64 deep (`LIB-0115`; a 50,000-deep file once crashed the parser); a cell defined twice is refused
  (`LIB-0120`).
- Structure (`liberty/LibertyCheck`): every entry of every table and every scalar is checked for
  finiteness, strictly increasing indices, a shape that matches its indices, and its sign where the entry type
  has one (transitions, capacitances, max_transition, min_pulse_width positive; leakage not negative; a delay
  no earlier than its input ramp's start; energies and constraints of either sign). `yaps verify` runs this on
  every cell of a file before any simulation, and the writer on every cell before a Liberty file is written;
  a problem names the entry and no file is written.

## Places
`--out`, `--report` and the deck cache are checked before the first deck: an empty `--out`, an out folder that
is a file or cannot be made or written, a report that is a folder are errors (`CLI-0050`..`CLI-0055`). A cache
that is a file or cannot be made is a warning and the run goes on without it (`CLI-0056`); one that cannot be
written is read, with a warning that new results are not kept (`CLI-0057`, and `SPC-0048` if a store fails
later). A file is written through a temporary beside it that is removed when the write fails (`SPC-0002`,
`0003`, `0008`, `0009`).

## Interrupts
`yaps` blocks SIGINT, SIGTERM and SIGHUP in all its threads and takes them in one watcher thread
(`util/Cleanup`): on one it stops the ngspice processes it started, removes its scratch folders and unfinished
files, says so (`PRC-0010`) and exits with 128 + the signal. Finished decks stay in the cache, so the next run
resumes.

## ngspice
`--spice-options` is checked against the `.options` of the ngspice manual (general, DC, transient, element):
an unknown name (ngspice ignores those without a word) or a bad value is refused (`SPC-0060`..`SPC-0064`).
A deck whose log shows ngspice rejecting an option ("bad type given for option", "unsupported integration
method") is an error (`SPC-0065`). The Liberty file records the controls it was made with (a comment:
`ngspice controls: .option method=gear; largest transient step 5e-12 s, ...`). A run whose decks are all in
the cache needs no ngspice: without one on PATH the runner takes the version the cache recorded
(`<cache>/ngspice.version`, `SPC-0047`) and fails only when a deck must run (`SPC-0049`).

## Tests
`tests/unit/test_cli_input.cc` (the binary on each bad option, exit 2 and nothing written),
`test_input_checks.cc` (numbers, option lines, failed writes), `test_liberty_units.cc`,
`test_liberty_parser.cc`, `test_liberty_reader.cc`, `test_liberty_check.cc`, and the runs of
`tests/spice/test_bad_input.cc` (a file-valued cache, a fully cached run without ngspice, a forged cache
entry, SIGTERM halfway). Tests that need a cache share `$YAPS_CACHE` or, without it, one folder in the build
tree, so each passes alone, by name or in any order.
