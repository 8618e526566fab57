# Cell file

cells/lpflow.toml describes every cell that hidrift characterises: the kit view its netlist comes from,
its ports, its signal and pg pins, its timing arcs and its Liberty roles. The session, the second
benches, the stress stage, the timed paths and the settled check all read it through `load_cells` in
hidrift/characterize/cells.py. The values follow the kit's netlists and Liberty, and a comment in the
file gives the reason wherever an entry departs from the kit (an added `when`, the CDL netlist of the
level shifter).

The file holds an array of [[cell]] entries. Each entry holds [[cell.pin]], [[cell.pg_pin]] and
[[cell.arc]] entries, and a latch also holds one [cell.latch] table. The tables below give every key
that the loader accepts at each level. The role keys belong to the cell level and are listed apart. The
loader refuses a missing required key, a value of another type, a value outside its list and any key
that these tables do not give, with the file, cell and entry where it lies. Its own lists of keys are
`KEYS` in cells.py, and tests/test_cell_keys.py holds these tables to them both ways.

A string must not be empty, and a list of names holds non-empty strings. An expression is a Liberty
boolean expression in a string (such as `(A&!SLEEP)`), which the loader parses with
hidrift/characterize/logic.py and whose names it checks against the names that the key allows. Every
example is a line of cells/lpflow.toml.

## File keys

| key | meaning | type | example |
|---|---|---|---|
| `cell` | The cells, one entry each. The file must hold at least one, and no cell name may be given twice. | array of tables | `[[cell]]` |

## Cell keys

| key | meaning | type | example |
|---|---|---|---|
| `name` | The kit's cell name. It also names the subcircuit in the kit netlist, the MACRO in the kit's LEF and the cell group of the written Liberty. Required. | string | `name = "sky130_fd_sc_hd__lpflow_inputiso1p_1"` |
| `netlist` | The kit view that the cell's netlist is written from into build/netlists/CELL.sp: `spice` takes the subcircuit as it stands and `cdl` converts the CDL to ngspice syntax. Required. | one of `spice`, `cdl` | `netlist = "cdl"` |
| `ports` | The cell's ports in the order of the kit netlist's .subckt line. They must be the cell's pins and pg_pins, each given once. The loader checks the names, and `check_ports` in cells.py holds the order to the kit netlist (tests/test_cells.py and the settled check). Required. | list of names | `ports = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]` |
| `pin` | The signal pins (Pin keys). There must be at least one input and one output. Required. | array of tables | `[[cell.pin]]` |
| `pg_pin` | The power, ground and bias pins (pg_pin keys). Required. | array of tables | `[[cell.pg_pin]]` |
| `arc` | The timing arcs (Arc keys). Every output needs at least one delay arc. Required. | array of tables | `[[cell.arc]]` |
| `latch` | The latch's state and its Liberty latch group (Latch keys). Optional, for a latch only. | table | `[cell.latch]` |

## Pin keys

| key | meaning | type | example |
|---|---|---|---|
| `name` | The pin's name as in the kit netlist. No other pin or pg_pin of the cell may have it. Required. | string | `name = "A"` |
| `direction` | The Liberty direction. Required. | one of `input`, `output` | `direction = "input"` |
| `related_power_pin` | The pg_pin that supplies the pin's high level. It must be a pg_pin of the cell with a power pg_type (`primary_power`, `backup_power` or `internal_power`). Required. | string | `related_power_pin = "VPWR"` |
| `related_ground_pin` | The pg_pin that supplies the pin's low level. It must be a pg_pin of the cell with a ground pg_type (`primary_ground`, `backup_ground` or `internal_ground`). Required. | string | `related_ground_pin = "VGND"` |
| `function` | The output's Liberty function, an expression of the cell's inputs and the latch's state names. Required on an output and refused on an input. | string | `function = "(A&!SLEEP)"` |
| `power_down_function` | The output's Liberty power_down_function, an expression of the cell's pg_pins. Required on an output and refused on an input. | string | `power_down_function = "(!VPWR+VGND)"` |
| `clock` | Marks a clock input, written as `clock : "true"`. The related_pin of a rising_edge, falling_edge, setup, hold or min_pulse_width arc must be a clock input. Optional, false by default, and refused on an output when true. | true or false | `clock = true` |

## pg_pin keys

| key | meaning | type | example |
|---|---|---|---|
| `name` | The pg_pin's name as in the kit netlist. No other pin or pg_pin of the cell may have it. Required. | string | `name = "VGND"` |
| `pg_type` | The Liberty pg_type. Required. | one of `primary_power`, `backup_power`, `internal_power`, `primary_ground`, `backup_ground`, `internal_ground`, `nwell`, `pwell`, `deepnwell`, `deeppwell` | `pg_type = "primary_ground"` |
| `voltage_name` | The Liberty voltage_name. The benches set the pg_pin's supply from the kit header's voltage_map of this name. Required. | string | `voltage_name = "VGND"` |
| `related_bias_pin` | The well or substrate pin under this pg_pin's devices. It must be a pg_pin of the cell with a bias pg_type (`nwell`, `pwell`, `deepnwell` or `deeppwell`). Optional. | string | `related_bias_pin = "VNB"` |
| `physical_connection` | The Liberty physical_connection of a bias pin. Optional. | one of `device_layer`, `routing_pin` | `physical_connection = "device_layer"` |

## Arc keys

| key | meaning | type | example |
|---|---|---|---|
| `pin` | The pin whose Liberty timing group holds the arc. A delay arc names an output here, and a setup, hold or min_pulse_width arc names the constrained input. Required. | string | `pin = "X"` |
| `related_pin` | The Liberty related_pin. A combinational arc names an input. Every other arc names a clock input, which must differ from `pin` on a setup or hold arc and equal it on a min_pulse_width arc. Required. | string | `related_pin = "SLEEP"` |
| `timing_type` | The Liberty timing_type. combinational, rising_edge and falling_edge are delay arcs, which run from an input to an output. Setup, hold and min_pulse_width arcs name inputs in both `pin` and `related_pin`. No two arcs of a cell may share `pin`, `related_pin`, `timing_type` and `when`. Required. | one of `combinational`, `rising_edge`, `falling_edge`, `setup_rising`, `setup_falling`, `hold_rising`, `hold_falling`, `min_pulse_width` | `timing_type = "combinational"` |
| `timing_sense` | The Liberty timing_sense. Required on a delay arc and refused on any other. | one of `positive_unate`, `negative_unate`, `non_unate` | `timing_sense = "negative_unate"` |
| `when` | The arc's Liberty when, an expression of the cell's inputs other than the arc's own related_pin. The session measures a combinational arc in every side state that it allows. Optional. | string | `when = "!SLEEP"` |
| `related_output_pin` | The Liberty related_output_pin of a min_pulse_width arc. It must name an output and is refused on any other arc. Optional. | string | `related_output_pin = "Q"` |

## Role keys

| key | meaning | type | example |
|---|---|---|---|
| `always_on` | Marks an always-on cell, written as `always_on : "true"`. Optional, false by default. | true or false | `always_on = true` |
| `is_isolation_cell` | Marks an isolation cell, written as `is_isolation_cell : "true"`. It requires the two isolation keys below. Optional, false by default. | true or false | `is_isolation_cell = true` |
| `isolation_cell_enable_pin` | The input that enables isolation, marked `isolation_cell_enable_pin : "true"` on that pin. It must name an input other than the data pin. Required on an isolation cell and refused on any other. | string | `isolation_cell_enable_pin = "SLEEP"` |
| `isolation_cell_data_pin` | The input that isolation blocks, marked `isolation_cell_data_pin : "true"` on that pin. It must name an input. Required on an isolation cell and refused on any other. | string | `isolation_cell_data_pin = "A"` |
| `is_level_shifter` | Marks a level shifter, written as `is_level_shifter : "true"`. It requires the three level shifter keys below. Optional, false by default. | true or false | `is_level_shifter = true` |
| `level_shifter_type` | The Liberty level_shifter_type (LH shifts a low input level up). Required on a level shifter and refused on any other cell. | one of `LH`, `HL`, `HL_LH` | `level_shifter_type = "LH"` |
| `level_shifter_data_pin` | The input whose level is shifted, marked `level_shifter_data_pin : "true"` on that pin. It must name an input. Required on a level shifter and refused on any other cell. | string | `level_shifter_data_pin = "A"` |
| `input_signal_level` | The supply of the data input's level, written as input_signal_level on the data pin. It must be a pg_pin of the cell with a power pg_type. Required on a level shifter and refused on any other cell. | string | `input_signal_level = "LOWLVPWR"` |

## Latch keys

| key | meaning | type | example |
|---|---|---|---|
| `state` | The names of the latch group, true state first and inverted state second. They must be two different names that no pin or pg_pin of the cell has, and an output's function may use them. Required. | list of names | `state = ["IQ", "IQ_N"]` |
| `data_in` | The latch's data_in, an expression of the cell's inputs. Required. | string | `data_in = "D"` |
| `enable` | The latch's enable, an expression of the cell's inputs. Required. | string | `enable = "SLEEP_B"` |

## What the session refuses

The loader accepts a few entries that the session does not characterise yet, and the session refuses
them by name before it runs. These are a falling_edge arc, a combinational arc of sense non_unate, a
rising_edge arc with a `when` or from any pin but the latch's enable, a setup_rising or hold_rising arc,
a constraint arc on a cell without a latch, a cell with more than one output, and a `voltage_name` that
the kit header has no voltage_map for (hidrift/characterize/session.py and constraints.py).
