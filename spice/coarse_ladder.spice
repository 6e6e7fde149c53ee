.subckt coarse_ladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 vss

* SEGMENTS
* Eight 5.73 x 16.8 um units in parallel give 125 ohm and 770 um2 of body a segment, because
* four units of 174 um2 left 3 sigma of mid-ladder mismatch above 0.5 LSB.
* Each segment has one unit in each of the eight rows of the drawn array, common-centroid.
* Taps are read at the middle of the unit links, where the tap straps carry no ladder current.
xr0a t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8 $ 0.85 V over 34 x 125 ohm is 0.17 mW
xr0b t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr0c t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr0d t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr0e t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr0f t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr0g t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr0h t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1a t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1b t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1c t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1d t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1e t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1f t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1g t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr1h t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2a t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2b t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2c t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2d t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2e t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2f t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2g t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr2h t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3a t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3b t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3c t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3d t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3e t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3f t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3g t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr3h t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4a t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4b t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4c t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4d t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4e t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4f t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4g t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr4h t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5a t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5b t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5c t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5d t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5e t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5f t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5g t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr5h t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6a t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6b t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6c t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6d t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6e t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6f t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6g t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr6h t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7a t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7b t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7c t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7d t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7e t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7f t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7g t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr7h t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8a t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8b t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8c t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8d t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8e t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8f t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8g t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr8h t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9a t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9b t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9c t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9d t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9e t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9f t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9g t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr9h t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10a t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10b t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10c t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10d t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10e t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10f t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10g t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr10h t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11a t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11b t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11c t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11d t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11e t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11f t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11g t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr11h t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12a t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12b t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12c t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12d t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12e t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12f t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12g t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr12h t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13a t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13b t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13c t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13d t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13e t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13f t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13g t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr13h t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14a t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14b t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14c t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14d t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14e t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14f t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14g t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr14h t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15a t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15b t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15c t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15d t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15e t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15f t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15g t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr15h t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16a t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16b t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16c t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16d t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16e t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16f t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16g t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr16h t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17a t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17b t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17c t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17d t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17e t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17f t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17g t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr17h t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18a t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18b t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18c t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18d t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18e t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18f t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18g t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr18h t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19a t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19b t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19c t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19d t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19e t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19f t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19g t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr19h t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20a t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20b t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20c t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20d t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20e t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20f t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20g t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr20h t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21a t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21b t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21c t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21d t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21e t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21f t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21g t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr21h t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22a t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22b t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22c t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22d t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22e t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22f t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22g t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr22h t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23a t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23b t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23c t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23d t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23e t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23f t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23g t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr23h t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24a t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24b t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24c t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24d t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24e t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24f t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24g t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr24h t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25a t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25b t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25c t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25d t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25e t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25f t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25g t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr25h t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26a t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26b t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26c t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26d t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26e t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26f t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26g t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr26h t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27a t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27b t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27c t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27d t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27e t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27f t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27g t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr27h t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28a t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28b t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28c t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28d t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28e t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28f t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28g t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr28h t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29a t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29b t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29c t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29d t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29e t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29f t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29g t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr29h t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30a t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30b t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30c t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30d t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30e t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30f t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30g t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr30h t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31a t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31b t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31c t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31d t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31e t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31f t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31g t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr31h t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32a t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32b t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32c t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32d t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32e t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32f t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32g t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr32h t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33a t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33b t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33c t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33d t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33e t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33f t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33g t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8
xr33h t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=16.8

.ends coarse_ladder
