* NAKIVA bias cell with its IB outputs into the receiving blocks' input diodes

* supply ramps up, as at power-on
vdd vdd 0 pwl(0 0 2u {vdd})
vidd vdd vddbias 0

* reference from outside the IP
iref vdd iref 10u
rref vdd iref 10meg

xbias vddbias 0 iref ib_s1 ib_s2 ib_s3 ib_a1 ib_a2 ib_buf nakiva_bias

* each IB pin into the receiving block's own input devices
vsense_s1 ib_s1 load_s1 0
xmd1 load_s1 load_s1 vnb1 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr1 vnb1 vnb1 0 0 sg13_hv_nmos w=24u l=11u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u
vsense_s2 ib_s2 load_s2 0
xmd2 load_s2 load_s2 vnb2 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2 vnb2 vnb2 0 0 sg13_hv_nmos w=24u l=11u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u
vsense_s3 ib_s3 load_s3 0
xmd3 load_s3 load_s3 vnb3 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr3 vnb3 vnb3 0 0 sg13_hv_nmos w=24u l=11u ng=8 m=1 as=5.46p ad=4.56p ps=33.64u pd=27.04u

vsense_a1 ib_a1 load_a1 0
xmib11 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib12 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib13 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib14 load_a1 load_a1 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense_a2 ib_a2 load_a2 0
xmib21 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib22 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib23 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib24 load_a2 load_a2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

vsense_buf ib_buf load_buf 0
xmref load_buf load_buf 0 0 sg13_hv_nmos w=160u l=20u ng=2 m=1 as=54.4p ad=30.4p ps=321.36u pd=160.76u
