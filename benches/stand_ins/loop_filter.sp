* Loop filter stand-in, ideal passives
.subckt loop_filter VIN VCTRL VSS
R1 VIN zero 12.6k
C1 zero VSS 25p
C2 VIN VSS 0.3p
R3 VIN VCTRL 10k
C3 VCTRL VSS 0.1p
.ends loop_filter
