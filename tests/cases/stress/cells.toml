[[cell]]
name = "stress_fighting_inverter"
netlist = "spice"
ports = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
always_on = true

[[cell.pin]]
name = "A"
direction = "input"
related_power_pin = "KAPWR"
related_ground_pin = "VGND"

[[cell.pin]]
name = "Y"
direction = "output"
function = "(!A)"
power_down_function = "(!KAPWR+VGND)"
related_power_pin = "KAPWR"
related_ground_pin = "VGND"

[[cell.pg_pin]]
name = "KAPWR"
pg_type = "backup_power"
voltage_name = "KAPWR"

[[cell.pg_pin]]
name = "VGND"
pg_type = "primary_ground"
voltage_name = "VGND"
related_bias_pin = "VNB"

[[cell.pg_pin]]
name = "VNB"
pg_type = "pwell"
voltage_name = "VNB"
physical_connection = "device_layer"

[[cell.pg_pin]]
name = "VPB"
pg_type = "nwell"
voltage_name = "VPB"
physical_connection = "device_layer"

[[cell.pg_pin]]
name = "VPWR"
pg_type = "primary_power"
voltage_name = "VPWR"
related_bias_pin = "VPB"

[[cell.arc]]
related_pin = "A"
pin = "Y"
timing_sense = "negative_unate"
timing_type = "combinational"

[[cell]]
name = "stress_broken_inverter"
netlist = "spice"
ports = ["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"]
always_on = true

[[cell.pin]]
name = "A"
direction = "input"
related_power_pin = "KAPWR"
related_ground_pin = "VGND"

[[cell.pin]]
name = "Y"
direction = "output"
function = "(!A)"
power_down_function = "(!KAPWR+VGND)"
related_power_pin = "KAPWR"
related_ground_pin = "VGND"

[[cell.pg_pin]]
name = "KAPWR"
pg_type = "backup_power"
voltage_name = "KAPWR"

[[cell.pg_pin]]
name = "VGND"
pg_type = "primary_ground"
voltage_name = "VGND"
related_bias_pin = "VNB"

[[cell.pg_pin]]
name = "VNB"
pg_type = "pwell"
voltage_name = "VNB"
physical_connection = "device_layer"

[[cell.pg_pin]]
name = "VPB"
pg_type = "nwell"
voltage_name = "VPB"
physical_connection = "device_layer"

[[cell.pg_pin]]
name = "VPWR"
pg_type = "primary_power"
voltage_name = "VPWR"
related_bias_pin = "VPB"

[[cell.arc]]
related_pin = "A"
pin = "Y"
timing_sense = "negative_unate"
timing_type = "combinational"
