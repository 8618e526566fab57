lifetime_years = 10
reference_shift_mv 40
reference_years = 10
