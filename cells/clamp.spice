* Rail clamp
* Thirty repeated 100 um units, 3000 um in all, 10 um fingers. Repeated rather than
* multiplied so that every unit draws its own mismatch.
.subckt clamp VDD GATE VSS_CLAMP VSS
* unit fingers: L 0.5 um keeps off-current low at 125 C, 3000 um gives VDS under 4.3 V at 1 A, ss 125 C
xu00 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu01 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu02 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu03 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu04 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu05 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu06 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu07 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu08 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu09 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu10 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu11 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu12 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu13 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu14 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu15 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu16 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu17 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu18 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu19 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu20 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu21 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu22 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu23 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu24 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu25 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu26 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu27 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu28 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
xu29 VDD GATE VSS_CLAMP VSS sg13_hv_nmos w=100u l=0.5u ng=10
.ends clamp
