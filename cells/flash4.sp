* Four-bit flash of fifteen comparators

.subckt flash4 inp inn t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 s1 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 vdd vss

* comparator j decides inp - inn above j/8 Vref
xc0 inp inn t2 t30 s1 f0 fb0 vdd vss comparator_flash
xc1 inp inn t4 t28 s1 f1 fb1 vdd vss comparator_flash
xc2 inp inn t6 t26 s1 f2 fb2 vdd vss comparator_flash
xc3 inp inn t8 t24 s1 f3 fb3 vdd vss comparator_flash
xc4 inp inn t10 t22 s1 f4 fb4 vdd vss comparator_flash
xc5 inp inn t12 t20 s1 f5 fb5 vdd vss comparator_flash
xc6 inp inn t14 t18 s1 f6 fb6 vdd vss comparator_flash
xc7 inp inn t16 t16 s1 f7 fb7 vdd vss comparator_flash
xc8 inp inn t18 t14 s1 f8 fb8 vdd vss comparator_flash
xc9 inp inn t20 t12 s1 f9 fb9 vdd vss comparator_flash
xc10 inp inn t22 t10 s1 f10 fb10 vdd vss comparator_flash
xc11 inp inn t24 t8 s1 f11 fb11 vdd vss comparator_flash
xc12 inp inn t26 t6 s1 f12 fb12 vdd vss comparator_flash
xc13 inp inn t28 t4 s1 f13 fb13 vdd vss comparator_flash
xc14 inp inn t30 t2 s1 f14 fb14 vdd vss comparator_flash

* kick absorbers, 0.5 pF a side
* Fifteen strobes at once still pull stage 6's outputs down in common mode, and
* every threshold moves with the input common mode. These hold the drop near
* 25 mV, where it was 80 mV and moved the outer thresholds by a whole step.
xka inp vss cap_cmim w=18u l=18u
xkb inn vss cap_cmim w=18u l=18u

* wire loads along the row
xcw1 inp vss cparasitic c=10f
xcw2 inn vss cparasitic c=10f
xcw3 s1 vss cparasitic c=10f
xcw4 t2 vss cparasitic c=2f
xcw5 t4 vss cparasitic c=2f
xcw6 t6 vss cparasitic c=2f
xcw7 t8 vss cparasitic c=2f
xcw8 t10 vss cparasitic c=2f
xcw9 t12 vss cparasitic c=2f
xcw10 t14 vss cparasitic c=2f
xcw11 t16 vss cparasitic c=2f
xcw12 t18 vss cparasitic c=2f
xcw13 t20 vss cparasitic c=2f
xcw14 t22 vss cparasitic c=2f
xcw15 t24 vss cparasitic c=2f
xcw16 t26 vss cparasitic c=2f
xcw17 t28 vss cparasitic c=2f
xcw18 t30 vss cparasitic c=2f

* tap decoupling, 1 pF each
* The gates of fifteen comparators draw their channel charge from the taps when s1 rises, which pulls a bare ladder tap down by over 100 mV.
xcd2 t2 vss cap_cmim w=26u l=26u
xcd4 t4 vss cap_cmim w=26u l=26u
xcd6 t6 vss cap_cmim w=26u l=26u
xcd8 t8 vss cap_cmim w=26u l=26u
xcd10 t10 vss cap_cmim w=26u l=26u
xcd12 t12 vss cap_cmim w=26u l=26u
xcd14 t14 vss cap_cmim w=26u l=26u
xcd16 t16 vss cap_cmim w=26u l=26u
xcd18 t18 vss cap_cmim w=26u l=26u
xcd20 t20 vss cap_cmim w=26u l=26u
xcd22 t22 vss cap_cmim w=26u l=26u
xcd24 t24 vss cap_cmim w=26u l=26u
xcd26 t26 vss cap_cmim w=26u l=26u
xcd28 t28 vss cap_cmim w=26u l=26u
xcd30 t30 vss cap_cmim w=26u l=26u
.ends flash4
