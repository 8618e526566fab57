* section tt includes a file that is not there
.lib tt
.include parts/params_tt.spice
.include parts/absent.spice
.endl tt
