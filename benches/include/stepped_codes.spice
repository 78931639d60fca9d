* ======================================================================
* stepped_codes.spice  trim codes stepped from cycle to cycle
* ======================================================================
* The including deck sets step_up0 to step_up8 and step_dn0 to
* step_dn8. Cycles count from 1, and the first command of a burst falls
* 15 ns after START (the edge that samples START, then the falling edge
* that asserts it). Each bank's code changes while its own command has
* been off for at least 10 ns and 60 ns before it turns on again, so that
* the bank has settled: TRIM_UP takes step_upK at phase 7.2 of cycle K,
* and cycle K's pull-up edge runs at step_upK-1; TRIM_DN takes step_dnK
* at phase 1.2 of cycle K, and cycle K's pull-down edge runs at it.

.func lvl(c,k)   {vdd*bit(c,k)}
.func t_up(k)    {t_start + 15n + 72n + (k-1)*120n}
.func t_dn(k)    {t_start + 15n + 12n + (k-1)*120n}

* ---------------------------------------------------------------- trim pins
Vu0 u0_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_up0,0)}
+ {t_up(1)} {lvl(step_up0,0)} {t_up(1)+0.2n} {lvl(step_up1,0)}
+ {t_up(2)} {lvl(step_up1,0)} {t_up(2)+0.2n} {lvl(step_up2,0)}
+ {t_up(3)} {lvl(step_up2,0)} {t_up(3)+0.2n} {lvl(step_up3,0)}
+ {t_up(4)} {lvl(step_up3,0)} {t_up(4)+0.2n} {lvl(step_up4,0)}
+ {t_up(5)} {lvl(step_up4,0)} {t_up(5)+0.2n} {lvl(step_up5,0)}
+ {t_up(6)} {lvl(step_up5,0)} {t_up(6)+0.2n} {lvl(step_up6,0)}
+ {t_up(7)} {lvl(step_up6,0)} {t_up(7)+0.2n} {lvl(step_up7,0)}
+ {t_up(8)} {lvl(step_up7,0)} {t_up(8)+0.2n} {lvl(step_up8,0)})
Vu1 u1_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_up0,1)}
+ {t_up(1)} {lvl(step_up0,1)} {t_up(1)+0.2n} {lvl(step_up1,1)}
+ {t_up(2)} {lvl(step_up1,1)} {t_up(2)+0.2n} {lvl(step_up2,1)}
+ {t_up(3)} {lvl(step_up2,1)} {t_up(3)+0.2n} {lvl(step_up3,1)}
+ {t_up(4)} {lvl(step_up3,1)} {t_up(4)+0.2n} {lvl(step_up4,1)}
+ {t_up(5)} {lvl(step_up4,1)} {t_up(5)+0.2n} {lvl(step_up5,1)}
+ {t_up(6)} {lvl(step_up5,1)} {t_up(6)+0.2n} {lvl(step_up6,1)}
+ {t_up(7)} {lvl(step_up6,1)} {t_up(7)+0.2n} {lvl(step_up7,1)}
+ {t_up(8)} {lvl(step_up7,1)} {t_up(8)+0.2n} {lvl(step_up8,1)})
Vu2 u2_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_up0,2)}
+ {t_up(1)} {lvl(step_up0,2)} {t_up(1)+0.2n} {lvl(step_up1,2)}
+ {t_up(2)} {lvl(step_up1,2)} {t_up(2)+0.2n} {lvl(step_up2,2)}
+ {t_up(3)} {lvl(step_up2,2)} {t_up(3)+0.2n} {lvl(step_up3,2)}
+ {t_up(4)} {lvl(step_up3,2)} {t_up(4)+0.2n} {lvl(step_up4,2)}
+ {t_up(5)} {lvl(step_up4,2)} {t_up(5)+0.2n} {lvl(step_up5,2)}
+ {t_up(6)} {lvl(step_up5,2)} {t_up(6)+0.2n} {lvl(step_up6,2)}
+ {t_up(7)} {lvl(step_up6,2)} {t_up(7)+0.2n} {lvl(step_up7,2)}
+ {t_up(8)} {lvl(step_up7,2)} {t_up(8)+0.2n} {lvl(step_up8,2)})
Vu3 u3_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_up0,3)}
+ {t_up(1)} {lvl(step_up0,3)} {t_up(1)+0.2n} {lvl(step_up1,3)}
+ {t_up(2)} {lvl(step_up1,3)} {t_up(2)+0.2n} {lvl(step_up2,3)}
+ {t_up(3)} {lvl(step_up2,3)} {t_up(3)+0.2n} {lvl(step_up3,3)}
+ {t_up(4)} {lvl(step_up3,3)} {t_up(4)+0.2n} {lvl(step_up4,3)}
+ {t_up(5)} {lvl(step_up4,3)} {t_up(5)+0.2n} {lvl(step_up5,3)}
+ {t_up(6)} {lvl(step_up5,3)} {t_up(6)+0.2n} {lvl(step_up6,3)}
+ {t_up(7)} {lvl(step_up6,3)} {t_up(7)+0.2n} {lvl(step_up7,3)}
+ {t_up(8)} {lvl(step_up7,3)} {t_up(8)+0.2n} {lvl(step_up8,3)})
Vn0 n0_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_dn0,0)}
+ {t_dn(1)} {lvl(step_dn0,0)} {t_dn(1)+0.2n} {lvl(step_dn1,0)}
+ {t_dn(2)} {lvl(step_dn1,0)} {t_dn(2)+0.2n} {lvl(step_dn2,0)}
+ {t_dn(3)} {lvl(step_dn2,0)} {t_dn(3)+0.2n} {lvl(step_dn3,0)}
+ {t_dn(4)} {lvl(step_dn3,0)} {t_dn(4)+0.2n} {lvl(step_dn4,0)}
+ {t_dn(5)} {lvl(step_dn4,0)} {t_dn(5)+0.2n} {lvl(step_dn5,0)}
+ {t_dn(6)} {lvl(step_dn5,0)} {t_dn(6)+0.2n} {lvl(step_dn6,0)}
+ {t_dn(7)} {lvl(step_dn6,0)} {t_dn(7)+0.2n} {lvl(step_dn7,0)}
+ {t_dn(8)} {lvl(step_dn7,0)} {t_dn(8)+0.2n} {lvl(step_dn8,0)})
Vn1 n1_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_dn0,1)}
+ {t_dn(1)} {lvl(step_dn0,1)} {t_dn(1)+0.2n} {lvl(step_dn1,1)}
+ {t_dn(2)} {lvl(step_dn1,1)} {t_dn(2)+0.2n} {lvl(step_dn2,1)}
+ {t_dn(3)} {lvl(step_dn2,1)} {t_dn(3)+0.2n} {lvl(step_dn3,1)}
+ {t_dn(4)} {lvl(step_dn3,1)} {t_dn(4)+0.2n} {lvl(step_dn4,1)}
+ {t_dn(5)} {lvl(step_dn4,1)} {t_dn(5)+0.2n} {lvl(step_dn5,1)}
+ {t_dn(6)} {lvl(step_dn5,1)} {t_dn(6)+0.2n} {lvl(step_dn6,1)}
+ {t_dn(7)} {lvl(step_dn6,1)} {t_dn(7)+0.2n} {lvl(step_dn7,1)}
+ {t_dn(8)} {lvl(step_dn7,1)} {t_dn(8)+0.2n} {lvl(step_dn8,1)})
Vn2 n2_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_dn0,2)}
+ {t_dn(1)} {lvl(step_dn0,2)} {t_dn(1)+0.2n} {lvl(step_dn1,2)}
+ {t_dn(2)} {lvl(step_dn1,2)} {t_dn(2)+0.2n} {lvl(step_dn2,2)}
+ {t_dn(3)} {lvl(step_dn2,2)} {t_dn(3)+0.2n} {lvl(step_dn3,2)}
+ {t_dn(4)} {lvl(step_dn3,2)} {t_dn(4)+0.2n} {lvl(step_dn4,2)}
+ {t_dn(5)} {lvl(step_dn4,2)} {t_dn(5)+0.2n} {lvl(step_dn5,2)}
+ {t_dn(6)} {lvl(step_dn5,2)} {t_dn(6)+0.2n} {lvl(step_dn6,2)}
+ {t_dn(7)} {lvl(step_dn6,2)} {t_dn(7)+0.2n} {lvl(step_dn7,2)}
+ {t_dn(8)} {lvl(step_dn7,2)} {t_dn(8)+0.2n} {lvl(step_dn8,2)})
Vn3 n3_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {lvl(step_dn0,3)}
+ {t_dn(1)} {lvl(step_dn0,3)} {t_dn(1)+0.2n} {lvl(step_dn1,3)}
+ {t_dn(2)} {lvl(step_dn1,3)} {t_dn(2)+0.2n} {lvl(step_dn2,3)}
+ {t_dn(3)} {lvl(step_dn2,3)} {t_dn(3)+0.2n} {lvl(step_dn3,3)}
+ {t_dn(4)} {lvl(step_dn3,3)} {t_dn(4)+0.2n} {lvl(step_dn4,3)}
+ {t_dn(5)} {lvl(step_dn4,3)} {t_dn(5)+0.2n} {lvl(step_dn5,3)}
+ {t_dn(6)} {lvl(step_dn5,3)} {t_dn(6)+0.2n} {lvl(step_dn6,3)}
+ {t_dn(7)} {lvl(step_dn6,3)} {t_dn(7)+0.2n} {lvl(step_dn7,3)}
+ {t_dn(8)} {lvl(step_dn7,3)} {t_dn(8)+0.2n} {lvl(step_dn8,3)})
Ru0 u0_src TRIM_UP0 1k
Ru1 u1_src TRIM_UP1 1k
Ru2 u2_src TRIM_UP2 1k
Ru3 u3_src TRIM_UP3 1k
Rn0 n0_src TRIM_DN0 1k
Rn1 n1_src TRIM_DN1 1k
Rn2 n2_src TRIM_DN2 1k
Rn3 n3_src TRIM_DN3 1k
