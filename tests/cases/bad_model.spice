* bad_model: nmos_1x1 with the model of one unit misspelt, which the kit check must refuse
.subckt bad_model D_0_0 G_0_0 S_0_0 VSS
XDL0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XU0_0 D_0_0 G_0_0 S_0_0 VSS sg13_hv_nmso w=2u l=0.5u ng=2
XDR0 VSS VSS VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
.ends bad_model
