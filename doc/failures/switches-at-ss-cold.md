# NMOS switches starved at ss_cold

Single nfet_01v8_lvt steering switches from the cells to X and to the PMOS mirror conducted poorly at ss_cold, where body effect on a source near 0.85 V and a 1.62 V gate drive leave little overdrive, so I_C settled late in the compare phase.

Fix: the X and mirror switches of delay_line and path_mirrors are transmission gates with a pfet_01v8_lvt half twice as wide as the NMOS half. The cell gate switches stay NMOS, because the memory gate sits low.
