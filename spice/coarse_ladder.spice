.subckt coarse_ladder t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 vss

* SEGMENTS
* Four 5.73 x 7.6 um units in parallel give 126 ohm and 174 um2 of body a segment.
* Each segment has one unit in each of the four rows of the drawn array, common-centroid.
* Taps are read at the middle of the unit links, where the tap straps carry no ladder current.
xr0a t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.6 $ 0.85 V over 34 x 126 ohm is 0.17 mW
xr0b t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr0c t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr0d t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr1a t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr1b t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr1c t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr1d t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr2a t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr2b t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr2c t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr2d t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr3a t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr3b t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr3c t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr3d t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr4a t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr4b t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr4c t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr4d t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr5a t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr5b t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr5c t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr5d t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr6a t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr6b t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr6c t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr6d t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr7a t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr7b t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr7c t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr7d t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr8a t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr8b t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr8c t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr8d t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr9a t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr9b t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr9c t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr9d t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr10a t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr10b t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr10c t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr10d t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr11a t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr11b t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr11c t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr11d t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr12a t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr12b t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr12c t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr12d t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr13a t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr13b t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr13c t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr13d t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr14a t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr14b t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr14c t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr14d t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr15a t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr15b t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr15c t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr15d t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr16a t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr16b t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr16c t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr16d t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr17a t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr17b t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr17c t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr17d t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr18a t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr18b t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr18c t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr18d t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr19a t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr19b t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr19c t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr19d t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr20a t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr20b t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr20c t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr20d t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr21a t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr21b t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr21c t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr21d t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr22a t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr22b t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr22c t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr22d t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr23a t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr23b t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr23c t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr23d t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr24a t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr24b t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr24c t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr24d t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr25a t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr25b t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr25c t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr25d t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr26a t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr26b t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr26c t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr26d t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr27a t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr27b t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr27c t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr27d t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr28a t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr28b t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr28c t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr28d t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr29a t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr29b t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr29c t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr29d t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr30a t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr30b t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr30c t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr30d t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr31a t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr31b t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr31c t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr31d t31 t32 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr32a t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr32b t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr32c t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr32d t32 t33 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr33a t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr33b t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr33c t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=7.6
xr33d t33 t34 vss sky130_fd_pr__res_high_po w=5.73 l=7.6

.ends coarse_ladder
