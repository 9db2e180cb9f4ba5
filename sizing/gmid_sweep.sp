gm/ID sweep of one sg13_hv device over VGS
.include gmid_header.sp

.csparam polarity={polarity}
.csparam vgsmax={vgsmax}

* gate and drain, mirrored for pmos
vsweep sweep 0 0
egate g 0 sweep 0 {polarity}
vdrain d 0 {polarity*vds}

* one device per channel length, source and bulk at ground
.if (polarity > 0)
xl1 d g 0 0 sg13_hv_nmos w=5u l=0.5u ng=1
xl2 d g 0 0 sg13_hv_nmos w=5u l=1u ng=1
xl3 d g 0 0 sg13_hv_nmos w=5u l=2u ng=1
xl4 d g 0 0 sg13_hv_nmos w=5u l=4u ng=1
xl5 d g 0 0 sg13_hv_nmos w=5u l=7u ng=1
xl6 d g 0 0 sg13_hv_nmos w=5u l=10u ng=1
xl7 d g 0 0 sg13_hv_nmos w=5u l=15u ng=1
xl8 d g 0 0 sg13_hv_nmos w=5u l=20u ng=1
.else
xl1 d g 0 0 sg13_hv_pmos w=5u l=0.5u ng=1
xl2 d g 0 0 sg13_hv_pmos w=5u l=1u ng=1
xl3 d g 0 0 sg13_hv_pmos w=5u l=2u ng=1
xl4 d g 0 0 sg13_hv_pmos w=5u l=4u ng=1
xl5 d g 0 0 sg13_hv_pmos w=5u l=7u ng=1
xl6 d g 0 0 sg13_hv_pmos w=5u l=10u ng=1
xl7 d g 0 0 sg13_hv_pmos w=5u l=15u ng=1
xl8 d g 0 0 sg13_hv_pmos w=5u l=20u ng=1
.endif

.control
set num_threads=1
if polarity > 0
  set device = nsg13_hv_nmos
else
  set device = nsg13_hv_pmos
end

* operating point of every instance
foreach n 1 2 3 4 5 6 7 8
  foreach q l w ids gm gds cgg vth vdss
    save @n.xl{$n}.{$device}[{$q}]
  end
end

dc vsweep 0 $&vgsmax 5m
set filetype=ascii
write gmid.raw
quit
.endc

.end
