lifetime_years = 10
reference_shift_mv = 40
reference_years = 10
reference_temperature_c = 125
temperature_c = 85
activation_energy_ev = 0.13

[signal_probability]
default = 0.5

[signal_probability.pins]
