* section tt includes a file that holds an analysis
.lib tt
.include parts/params_tt.spice
.include parts/analysis.spice
.endl tt
