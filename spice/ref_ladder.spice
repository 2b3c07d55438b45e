.subckt ref_ladder refp refn vcmo tp8 tn8 tp4 tn4 vss

* string of eight equal 50 mV units
xr1 refp upper vss rppd w=2u l=9u b=0 $ about 1.2 kohm a unit, 42 uA
xr2 upper tp4 vss rppd w=2u l=9u b=0 $ same unit
xr3 tp4 tp8 vss rppd w=2u l=9u b=0 $ same unit
xr4 tp8 vcmo vss rppd w=2u l=9u b=0 $ same unit
xr5 vcmo tn8 vss rppd w=2u l=9u b=0 $ same unit
xr6 tn8 tn4 vss rppd w=2u l=9u b=0 $ same unit
xr7 tn4 lower vss rppd w=2u l=9u b=0 $ same unit
xr8 lower refn vss rppd w=2u l=9u b=0 $ same unit

* tap decoupling
xc0 vcmo vss cap_cmim w=51.6u l=51.6u $ 4 pF, takes the dac and cmfb refresh charge
xc1 tp8 vss cap_cmim w=36.5u l=36.5u $ 2 pF against comparator kickback
xc2 tn8 vss cap_cmim w=36.5u l=36.5u $ 2 pF
xc3 tp4 vss cap_cmim w=36.5u l=36.5u $ 2 pF
xc4 tn4 vss cap_cmim w=36.5u l=36.5u $ 2 pF

.ends ref_ladder
