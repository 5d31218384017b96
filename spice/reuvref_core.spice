* reuvref_core: npn13G2 array, resistor strings and input pair quad
* Typed out by spice/make_core.py; edit that script, not this file.

.subckt reuvref_core node_a node_b string_top string_tap pair_a pair_b tail VSS

* Bipolar grid, diode connected. Q1 (centre site) and Q2 (eight sites) run at a
* current density ratio of 32, because branch A carries four times branch B.
* The units keep the kit's self-heating, as the extracted netlist of the drawn core does,
* so that the schematic and the drawn core simulate the same device.
xq1_r4c4 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r4c5 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r4c6 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r5c4 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r5c5 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r5c6 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r6c4 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r6c5 node_a node_a VSS VSS npn13G2 Nx=1
xq1_r6c6 node_a node_a VSS VSS npn13G2 Nx=1
xq2_r1c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c4 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c5 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c6 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r1c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c4 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c5 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c6 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r2c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c4 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c5 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c6 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r3c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r4c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r4c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r4c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r4c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r4c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r4c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r5c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r5c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r5c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r5c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r5c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r5c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r6c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r6c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r6c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r6c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r6c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r6c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c4 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c5 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c6 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r7c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c4 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c5 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c6 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r8c9 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c1 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c2 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c3 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c4 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c5 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c6 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c7 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c8 q2_base q2_base VSS VSS npn13G2 Nx=1
xq2_r9c9 q2_base q2_base VSS VSS npn13G2 Nx=1

* Dummy ring, all terminals grounded
xqd_r0c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c1 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c2 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c3 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c4 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c5 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c6 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c7 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c8 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c9 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r0c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r1c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r1c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r2c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r2c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r3c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r3c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r4c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r4c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r5c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r5c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r6c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r6c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r7c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r7c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r8c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r8c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r9c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r9c10 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c0 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c1 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c2 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c3 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c4 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c5 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c6 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c7 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c8 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c9 VSS VSS VSS VSS npn13G2 Nx=1
xqd_r10c10 VSS VSS VSS VSS npn13G2 Nx=1

* R1 carries the PTAT current from node_b into the Q2 sites
xr1_1 node_b r1_1 VSS rppd w=1u l=5u
xr1_2 r1_1 r1_2 VSS rppd w=1u l=5u
xr1_3 r1_2 r1_3 VSS rppd w=1u l=5u
xr1_4 r1_3 r1_4 VSS rppd w=1u l=5u
xr1_5 r1_4 r1_5 VSS rppd w=1u l=5u
xr1_6 r1_5 r1_6 VSS rppd w=1u l=5u
xr1_7 r1_6 r1_7 VSS rppd w=1u l=5u
xr1_8 r1_7 r1_8 VSS rppd w=1u l=5u
xr1_9 r1_8 r1_9 VSS rppd w=1u l=5u
xr1_10 r1_9 r1_10 VSS rppd w=1u l=5u
xr1_11 r1_10 r1_11 VSS rppd w=1u l=5u
xr1_12 r1_11 r1_12 VSS rppd w=1u l=5u
xr1_13 r1_12 r1_13 VSS rppd w=1u l=5u
xr1_14 r1_13 r1_14 VSS rppd w=1u l=5u
xr1_15 r1_14 r1_15 VSS rppd w=1u l=5u
xr1_16 r1_15 r1_16 VSS rppd w=1u l=5u
xr1_17 r1_16 r1_17 VSS rppd w=1u l=5u
xr1_18 r1_17 r1_18 VSS rppd w=1u l=5u
xr1_19 r1_18 r1_19 VSS rppd w=1u l=5u
xr1_20 r1_19 r1_20 VSS rppd w=1u l=5u
xr1_21 r1_20 r1_21 VSS rppd w=1u l=5u
xr1_22 r1_21 r1_22 VSS rppd w=1u l=5u
xr1_23 r1_22 r1_23 VSS rppd w=1u l=5u
xr1_24 r1_23 r1_24 VSS rppd w=1u l=5u
xr1_25 r1_24 r1_25 VSS rppd w=1u l=5u
xr1_26 r1_25 r1_26 VSS rppd w=1u l=5u
xr1_27 r1_26 r1_27 VSS rppd w=1u l=5u
xr1_28 r1_27 r1_28 VSS rppd w=1u l=5u
xr1_29 r1_28 r1_29 VSS rppd w=1u l=5u
xr1_30 r1_29 r1_30 VSS rppd w=1u l=5u
xr1_31 r1_30 r1_31 VSS rppd w=1u l=5u
xr1_32 r1_31 r1_32 VSS rppd w=1u l=5u
xr1_33 r1_32 r1_33 VSS rppd w=1u l=5u
xr1_34 r1_33 r1_34 VSS rppd w=1u l=5u
xr1_35 r1_34 r1_35 VSS rppd w=1u l=5u
xr1_36 r1_35 r1_36 VSS rppd w=1u l=5u
xr1_37 r1_36 r1_37 VSS rppd w=1u l=5u
xr1_38 r1_37 r1_38 VSS rppd w=1u l=5u
xr1_39 r1_38 r1_39 VSS rppd w=1u l=5u
xr1_40 r1_39 r1_40 VSS rppd w=1u l=5u
xr1_41 r1_40 r1_41 VSS rppd w=1u l=5u
xr1_42 r1_41 r1_42 VSS rppd w=1u l=5u
xr1_43 r1_42 r1_43 VSS rppd w=1u l=5u
xr1_44 r1_43 r1_44 VSS rppd w=1u l=5u
xr1_45_1 r1_44 q2_base VSS rppd w=1u l=5u
xr1_45_2 r1_44 q2_base VSS rppd w=1u l=5u

* R2b and R2a carry the CTAT current; R2a is exactly R2b/4 for the 4:1 branch ratio
xr2b_1 node_b r2b_1 VSS rppd w=1u l=5u
xr2b_2 r2b_1 r2b_2 VSS rppd w=1u l=5u
xr2b_3 r2b_2 r2b_3 VSS rppd w=1u l=5u
xr2b_4 r2b_3 r2b_4 VSS rppd w=1u l=5u
xr2b_5 r2b_4 r2b_5 VSS rppd w=1u l=5u
xr2b_6 r2b_5 r2b_6 VSS rppd w=1u l=5u
xr2b_7 r2b_6 r2b_7 VSS rppd w=1u l=5u
xr2b_8 r2b_7 r2b_8 VSS rppd w=1u l=5u
xr2b_9 r2b_8 r2b_9 VSS rppd w=1u l=5u
xr2b_10 r2b_9 r2b_10 VSS rppd w=1u l=5u
xr2b_11 r2b_10 r2b_11 VSS rppd w=1u l=5u
xr2b_12 r2b_11 r2b_12 VSS rppd w=1u l=5u
xr2b_13 r2b_12 r2b_13 VSS rppd w=1u l=5u
xr2b_14 r2b_13 r2b_14 VSS rppd w=1u l=5u
xr2b_15 r2b_14 r2b_15 VSS rppd w=1u l=5u
xr2b_16 r2b_15 r2b_16 VSS rppd w=1u l=5u
xr2b_17 r2b_16 r2b_17 VSS rppd w=1u l=5u
xr2b_18 r2b_17 r2b_18 VSS rppd w=1u l=5u
xr2b_19 r2b_18 r2b_19 VSS rppd w=1u l=5u
xr2b_20 r2b_19 r2b_20 VSS rppd w=1u l=5u
xr2b_21 r2b_20 r2b_21 VSS rppd w=1u l=5u
xr2b_22 r2b_21 r2b_22 VSS rppd w=1u l=5u
xr2b_23 r2b_22 r2b_23 VSS rppd w=1u l=5u
xr2b_24 r2b_23 r2b_24 VSS rppd w=1u l=5u
xr2b_25 r2b_24 r2b_25 VSS rppd w=1u l=5u
xr2b_26 r2b_25 r2b_26 VSS rppd w=1u l=5u
xr2b_27 r2b_26 r2b_27 VSS rppd w=1u l=5u
xr2b_28 r2b_27 r2b_28 VSS rppd w=1u l=5u
xr2b_29 r2b_28 r2b_29 VSS rppd w=1u l=5u
xr2b_30 r2b_29 r2b_30 VSS rppd w=1u l=5u
xr2b_31 r2b_30 r2b_31 VSS rppd w=1u l=5u
xr2b_32 r2b_31 r2b_32 VSS rppd w=1u l=5u
xr2b_33 r2b_32 r2b_33 VSS rppd w=1u l=5u
xr2b_34 r2b_33 r2b_34 VSS rppd w=1u l=5u
xr2b_35 r2b_34 r2b_35 VSS rppd w=1u l=5u
xr2b_36 r2b_35 r2b_36 VSS rppd w=1u l=5u
xr2b_37 r2b_36 r2b_37 VSS rppd w=1u l=5u
xr2b_38 r2b_37 r2b_38 VSS rppd w=1u l=5u
xr2b_39 r2b_38 r2b_39 VSS rppd w=1u l=5u
xr2b_40 r2b_39 r2b_40 VSS rppd w=1u l=5u
xr2b_41 r2b_40 r2b_41 VSS rppd w=1u l=5u
xr2b_42 r2b_41 r2b_42 VSS rppd w=1u l=5u
xr2b_43 r2b_42 r2b_43 VSS rppd w=1u l=5u
xr2b_44 r2b_43 r2b_44 VSS rppd w=1u l=5u
xr2b_45 r2b_44 r2b_45 VSS rppd w=1u l=5u
xr2b_46 r2b_45 r2b_46 VSS rppd w=1u l=5u
xr2b_47 r2b_46 r2b_47 VSS rppd w=1u l=5u
xr2b_48 r2b_47 r2b_48 VSS rppd w=1u l=5u
xr2b_49 r2b_48 r2b_49 VSS rppd w=1u l=5u
xr2b_50 r2b_49 r2b_50 VSS rppd w=1u l=5u
xr2b_51 r2b_50 r2b_51 VSS rppd w=1u l=5u
xr2b_52 r2b_51 r2b_52 VSS rppd w=1u l=5u
xr2b_53 r2b_52 r2b_53 VSS rppd w=1u l=5u
xr2b_54 r2b_53 r2b_54 VSS rppd w=1u l=5u
xr2b_55 r2b_54 r2b_55 VSS rppd w=1u l=5u
xr2b_56 r2b_55 r2b_56 VSS rppd w=1u l=5u
xr2b_57 r2b_56 r2b_57 VSS rppd w=1u l=5u
xr2b_58 r2b_57 r2b_58 VSS rppd w=1u l=5u
xr2b_59 r2b_58 r2b_59 VSS rppd w=1u l=5u
xr2b_60 r2b_59 r2b_60 VSS rppd w=1u l=5u
xr2b_61 r2b_60 r2b_61 VSS rppd w=1u l=5u
xr2b_62 r2b_61 r2b_62 VSS rppd w=1u l=5u
xr2b_63 r2b_62 r2b_63 VSS rppd w=1u l=5u
xr2b_64 r2b_63 r2b_64 VSS rppd w=1u l=5u
xr2b_65 r2b_64 r2b_65 VSS rppd w=1u l=5u
xr2b_66 r2b_65 r2b_66 VSS rppd w=1u l=5u
xr2b_67 r2b_66 r2b_67 VSS rppd w=1u l=5u
xr2b_68 r2b_67 r2b_68 VSS rppd w=1u l=5u
xr2b_69 r2b_68 r2b_69 VSS rppd w=1u l=5u
xr2b_70 r2b_69 r2b_70 VSS rppd w=1u l=5u
xr2b_71 r2b_70 r2b_71 VSS rppd w=1u l=5u
xr2b_72 r2b_71 r2b_72 VSS rppd w=1u l=5u
xr2b_73 r2b_72 r2b_73 VSS rppd w=1u l=5u
xr2b_74 r2b_73 r2b_74 VSS rppd w=1u l=5u
xr2b_75 r2b_74 r2b_75 VSS rppd w=1u l=5u
xr2b_76 r2b_75 r2b_76 VSS rppd w=1u l=5u
xr2b_77 r2b_76 r2b_77 VSS rppd w=1u l=5u
xr2b_78 r2b_77 r2b_78 VSS rppd w=1u l=5u
xr2b_79 r2b_78 r2b_79 VSS rppd w=1u l=5u
xr2b_80 r2b_79 r2b_80 VSS rppd w=1u l=5u
xr2b_81 r2b_80 r2b_81 VSS rppd w=1u l=5u
xr2b_82 r2b_81 r2b_82 VSS rppd w=1u l=5u
xr2b_83 r2b_82 r2b_83 VSS rppd w=1u l=5u
xr2b_84 r2b_83 r2b_84 VSS rppd w=1u l=5u
xr2b_85 r2b_84 r2b_85 VSS rppd w=1u l=5u
xr2b_86 r2b_85 r2b_86 VSS rppd w=1u l=5u
xr2b_87 r2b_86 r2b_87 VSS rppd w=1u l=5u
xr2b_88 r2b_87 r2b_88 VSS rppd w=1u l=5u
xr2b_89 r2b_88 r2b_89 VSS rppd w=1u l=5u
xr2b_90 r2b_89 r2b_90 VSS rppd w=1u l=5u
xr2b_91 r2b_90 r2b_91 VSS rppd w=1u l=5u
xr2b_92 r2b_91 r2b_92 VSS rppd w=1u l=5u
xr2b_93 r2b_92 r2b_93 VSS rppd w=1u l=5u
xr2b_94 r2b_93 r2b_94 VSS rppd w=1u l=5u
xr2b_95 r2b_94 r2b_95 VSS rppd w=1u l=5u
xr2b_96 r2b_95 r2b_96 VSS rppd w=1u l=5u
xr2b_97 r2b_96 r2b_97 VSS rppd w=1u l=5u
xr2b_98 r2b_97 r2b_98 VSS rppd w=1u l=5u
xr2b_99 r2b_98 r2b_99 VSS rppd w=1u l=5u
xr2b_100 r2b_99 r2b_100 VSS rppd w=1u l=5u
xr2b_101 r2b_100 r2b_101 VSS rppd w=1u l=5u
xr2b_102 r2b_101 r2b_102 VSS rppd w=1u l=5u
xr2b_103 r2b_102 r2b_103 VSS rppd w=1u l=5u
xr2b_104 r2b_103 r2b_104 VSS rppd w=1u l=5u
xr2b_105 r2b_104 r2b_105 VSS rppd w=1u l=5u
xr2b_106 r2b_105 r2b_106 VSS rppd w=1u l=5u
xr2b_107 r2b_106 r2b_107 VSS rppd w=1u l=5u
xr2b_108 r2b_107 r2b_108 VSS rppd w=1u l=5u
xr2b_109 r2b_108 r2b_109 VSS rppd w=1u l=5u
xr2b_110 r2b_109 r2b_110 VSS rppd w=1u l=5u
xr2b_111 r2b_110 r2b_111 VSS rppd w=1u l=5u
xr2b_112 r2b_111 r2b_112 VSS rppd w=1u l=5u
xr2b_113 r2b_112 r2b_113 VSS rppd w=1u l=5u
xr2b_114 r2b_113 r2b_114 VSS rppd w=1u l=5u
xr2b_115 r2b_114 r2b_115 VSS rppd w=1u l=5u
xr2b_116 r2b_115 r2b_116 VSS rppd w=1u l=5u
xr2b_117 r2b_116 r2b_117 VSS rppd w=1u l=5u
xr2b_118 r2b_117 r2b_118 VSS rppd w=1u l=5u
xr2b_119 r2b_118 r2b_119 VSS rppd w=1u l=5u
xr2b_120 r2b_119 r2b_120 VSS rppd w=1u l=5u
xr2b_121 r2b_120 r2b_121 VSS rppd w=1u l=5u
xr2b_122 r2b_121 r2b_122 VSS rppd w=1u l=5u
xr2b_123 r2b_122 r2b_123 VSS rppd w=1u l=5u
xr2b_124 r2b_123 r2b_124 VSS rppd w=1u l=5u
xr2b_125 r2b_124 r2b_125 VSS rppd w=1u l=5u
xr2b_126 r2b_125 r2b_126 VSS rppd w=1u l=5u
xr2b_127 r2b_126 r2b_127 VSS rppd w=1u l=5u
xr2b_128 r2b_127 r2b_128 VSS rppd w=1u l=5u
xr2b_129 r2b_128 r2b_129 VSS rppd w=1u l=5u
xr2b_130 r2b_129 r2b_130 VSS rppd w=1u l=5u
xr2b_131 r2b_130 r2b_131 VSS rppd w=1u l=5u
xr2b_132 r2b_131 r2b_132 VSS rppd w=1u l=5u
xr2b_133 r2b_132 r2b_133 VSS rppd w=1u l=5u
xr2b_134 r2b_133 r2b_134 VSS rppd w=1u l=5u
xr2b_135 r2b_134 r2b_135 VSS rppd w=1u l=5u
xr2b_136 r2b_135 r2b_136 VSS rppd w=1u l=5u
xr2b_137 r2b_136 r2b_137 VSS rppd w=1u l=5u
xr2b_138 r2b_137 r2b_138 VSS rppd w=1u l=5u
xr2b_139 r2b_138 r2b_139 VSS rppd w=1u l=5u
xr2b_140 r2b_139 r2b_140 VSS rppd w=1u l=5u
xr2b_141 r2b_140 r2b_141 VSS rppd w=1u l=5u
xr2b_142 r2b_141 r2b_142 VSS rppd w=1u l=5u
xr2b_143 r2b_142 r2b_143 VSS rppd w=1u l=5u
xr2b_144 r2b_143 r2b_144 VSS rppd w=1u l=5u
xr2b_145 r2b_144 r2b_145 VSS rppd w=1u l=5u
xr2b_146 r2b_145 r2b_146 VSS rppd w=1u l=5u
xr2b_147 r2b_146 r2b_147 VSS rppd w=1u l=5u
xr2b_148 r2b_147 r2b_148 VSS rppd w=1u l=5u
xr2b_149 r2b_148 r2b_149 VSS rppd w=1u l=5u
xr2b_150 r2b_149 r2b_150 VSS rppd w=1u l=5u
xr2b_151 r2b_150 r2b_151 VSS rppd w=1u l=5u
xr2b_152 r2b_151 r2b_152 VSS rppd w=1u l=5u
xr2b_153 r2b_152 r2b_153 VSS rppd w=1u l=5u
xr2b_154 r2b_153 r2b_154 VSS rppd w=1u l=5u
xr2b_155 r2b_154 r2b_155 VSS rppd w=1u l=5u
xr2b_156 r2b_155 r2b_156 VSS rppd w=1u l=5u
xr2b_157 r2b_156 r2b_157 VSS rppd w=1u l=5u
xr2b_158 r2b_157 r2b_158 VSS rppd w=1u l=5u
xr2b_159 r2b_158 r2b_159 VSS rppd w=1u l=5u
xr2b_160 r2b_159 r2b_160 VSS rppd w=1u l=5u
xr2b_161 r2b_160 r2b_161 VSS rppd w=1u l=5u
xr2b_162 r2b_161 r2b_162 VSS rppd w=1u l=5u
xr2b_163 r2b_162 r2b_163 VSS rppd w=1u l=5u
xr2b_164 r2b_163 r2b_164 VSS rppd w=1u l=5u
xr2b_165 r2b_164 r2b_165 VSS rppd w=1u l=5u
xr2b_166 r2b_165 r2b_166 VSS rppd w=1u l=5u
xr2b_167 r2b_166 r2b_167 VSS rppd w=1u l=5u
xr2b_168 r2b_167 r2b_168 VSS rppd w=1u l=5u
xr2b_169 r2b_168 r2b_169 VSS rppd w=1u l=5u
xr2b_170 r2b_169 r2b_170 VSS rppd w=1u l=5u
xr2b_171 r2b_170 r2b_171 VSS rppd w=1u l=5u
xr2b_172 r2b_171 r2b_172 VSS rppd w=1u l=5u
xr2b_173 r2b_172 r2b_173 VSS rppd w=1u l=5u
xr2b_174 r2b_173 r2b_174 VSS rppd w=1u l=5u
xr2b_175 r2b_174 r2b_175 VSS rppd w=1u l=5u
xr2b_176 r2b_175 r2b_176 VSS rppd w=1u l=5u
xr2b_177 r2b_176 r2b_177 VSS rppd w=1u l=5u
xr2b_178 r2b_177 r2b_178 VSS rppd w=1u l=5u
xr2b_179 r2b_178 r2b_179 VSS rppd w=1u l=5u
xr2b_180 r2b_179 r2b_180 VSS rppd w=1u l=5u
xr2b_181 r2b_180 r2b_181 VSS rppd w=1u l=5u
xr2b_182 r2b_181 r2b_182 VSS rppd w=1u l=5u
xr2b_183 r2b_182 r2b_183 VSS rppd w=1u l=5u
xr2b_184 r2b_183 r2b_184 VSS rppd w=1u l=5u
xr2b_185 r2b_184 r2b_185 VSS rppd w=1u l=5u
xr2b_186 r2b_185 r2b_186 VSS rppd w=1u l=5u
xr2b_187 r2b_186 r2b_187 VSS rppd w=1u l=5u
xr2b_188 r2b_187 VSS VSS rppd w=1u l=5u
xr2a_1 node_a r2a_1 VSS rppd w=1u l=5u
xr2a_2 r2a_1 r2a_2 VSS rppd w=1u l=5u
xr2a_3 r2a_2 r2a_3 VSS rppd w=1u l=5u
xr2a_4 r2a_3 r2a_4 VSS rppd w=1u l=5u
xr2a_5 r2a_4 r2a_5 VSS rppd w=1u l=5u
xr2a_6 r2a_5 r2a_6 VSS rppd w=1u l=5u
xr2a_7 r2a_6 r2a_7 VSS rppd w=1u l=5u
xr2a_8 r2a_7 r2a_8 VSS rppd w=1u l=5u
xr2a_9 r2a_8 r2a_9 VSS rppd w=1u l=5u
xr2a_10 r2a_9 r2a_10 VSS rppd w=1u l=5u
xr2a_11 r2a_10 r2a_11 VSS rppd w=1u l=5u
xr2a_12 r2a_11 r2a_12 VSS rppd w=1u l=5u
xr2a_13 r2a_12 r2a_13 VSS rppd w=1u l=5u
xr2a_14 r2a_13 r2a_14 VSS rppd w=1u l=5u
xr2a_15 r2a_14 r2a_15 VSS rppd w=1u l=5u
xr2a_16 r2a_15 r2a_16 VSS rppd w=1u l=5u
xr2a_17 r2a_16 r2a_17 VSS rppd w=1u l=5u
xr2a_18 r2a_17 r2a_18 VSS rppd w=1u l=5u
xr2a_19 r2a_18 r2a_19 VSS rppd w=1u l=5u
xr2a_20 r2a_19 r2a_20 VSS rppd w=1u l=5u
xr2a_21 r2a_20 r2a_21 VSS rppd w=1u l=5u
xr2a_22 r2a_21 r2a_22 VSS rppd w=1u l=5u
xr2a_23 r2a_22 r2a_23 VSS rppd w=1u l=5u
xr2a_24 r2a_23 r2a_24 VSS rppd w=1u l=5u
xr2a_25 r2a_24 r2a_25 VSS rppd w=1u l=5u
xr2a_26 r2a_25 r2a_26 VSS rppd w=1u l=5u
xr2a_27 r2a_26 r2a_27 VSS rppd w=1u l=5u
xr2a_28 r2a_27 r2a_28 VSS rppd w=1u l=5u
xr2a_29 r2a_28 r2a_29 VSS rppd w=1u l=5u
xr2a_30 r2a_29 r2a_30 VSS rppd w=1u l=5u
xr2a_31 r2a_30 r2a_31 VSS rppd w=1u l=5u
xr2a_32 r2a_31 r2a_32 VSS rppd w=1u l=5u
xr2a_33 r2a_32 r2a_33 VSS rppd w=1u l=5u
xr2a_34 r2a_33 r2a_34 VSS rppd w=1u l=5u
xr2a_35 r2a_34 r2a_35 VSS rppd w=1u l=5u
xr2a_36 r2a_35 r2a_36 VSS rppd w=1u l=5u
xr2a_37 r2a_36 r2a_37 VSS rppd w=1u l=5u
xr2a_38 r2a_37 r2a_38 VSS rppd w=1u l=5u
xr2a_39 r2a_38 r2a_39 VSS rppd w=1u l=5u
xr2a_40 r2a_39 r2a_40 VSS rppd w=1u l=5u
xr2a_41 r2a_40 r2a_41 VSS rppd w=1u l=5u
xr2a_42 r2a_41 r2a_42 VSS rppd w=1u l=5u
xr2a_43 r2a_42 r2a_43 VSS rppd w=1u l=5u
xr2a_44 r2a_43 r2a_44 VSS rppd w=1u l=5u
xr2a_45 r2a_44 r2a_45 VSS rppd w=1u l=5u
xr2a_46 r2a_45 r2a_46 VSS rppd w=1u l=5u
xr2a_47 r2a_46 VSS VSS rppd w=1u l=5u

* R3 output string, top to tap, then tap to ground
xr3top_1 string_top r3top_1 VSS rppd w=1u l=5u
xr3top_2 r3top_1 r3top_2 VSS rppd w=1u l=5u
xr3top_3 r3top_2 r3top_3 VSS rppd w=1u l=5u
xr3top_4 r3top_3 r3top_4 VSS rppd w=1u l=5u
xr3top_5 r3top_4 r3top_5 VSS rppd w=1u l=5u
xr3top_6 r3top_5 r3top_6 VSS rppd w=1u l=5u
xr3top_7 r3top_6 r3top_7 VSS rppd w=1u l=5u
xr3top_8 r3top_7 r3top_8 VSS rppd w=1u l=5u
xr3top_9 r3top_8 r3top_9 VSS rppd w=1u l=5u
xr3top_10 r3top_9 r3top_10 VSS rppd w=1u l=5u
xr3top_11 r3top_10 r3top_11 VSS rppd w=1u l=5u
xr3top_12 r3top_11 r3top_12 VSS rppd w=1u l=5u
xr3top_13 r3top_12 r3top_13 VSS rppd w=1u l=5u
xr3top_14 r3top_13 r3top_14 VSS rppd w=1u l=5u
xr3top_15 r3top_14 r3top_15 VSS rppd w=1u l=5u
xr3top_16 r3top_15 r3top_16 VSS rppd w=1u l=5u
xr3top_17 r3top_16 r3top_17 VSS rppd w=1u l=5u
xr3top_18 r3top_17 r3top_18 VSS rppd w=1u l=5u
xr3top_19 r3top_18 r3top_19 VSS rppd w=1u l=5u
xr3top_20 r3top_19 r3top_20 VSS rppd w=1u l=5u
xr3top_21 r3top_20 r3top_21 VSS rppd w=1u l=5u
xr3top_22 r3top_21 r3top_22 VSS rppd w=1u l=5u
xr3top_23 r3top_22 r3top_23 VSS rppd w=1u l=5u
xr3top_24 r3top_23 r3top_24 VSS rppd w=1u l=5u
xr3top_25 r3top_24 r3top_25 VSS rppd w=1u l=5u
xr3top_26 r3top_25 r3top_26 VSS rppd w=1u l=5u
xr3top_27 r3top_26 string_tap VSS rppd w=1u l=5u
xr3tap_1 string_tap r3tap_1 VSS rppd w=1u l=5u
xr3tap_2 r3tap_1 r3tap_2 VSS rppd w=1u l=5u
xr3tap_3 r3tap_2 r3tap_3 VSS rppd w=1u l=5u
xr3tap_4 r3tap_3 r3tap_4 VSS rppd w=1u l=5u
xr3tap_5 r3tap_4 r3tap_5 VSS rppd w=1u l=5u
xr3tap_6 r3tap_5 r3tap_6 VSS rppd w=1u l=5u
xr3tap_7 r3tap_6 r3tap_7 VSS rppd w=1u l=5u
xr3tap_8 r3tap_7 r3tap_8 VSS rppd w=1u l=5u
xr3tap_9 r3tap_8 r3tap_9 VSS rppd w=1u l=5u
xr3tap_10 r3tap_9 r3tap_10 VSS rppd w=1u l=5u
xr3tap_11 r3tap_10 r3tap_11 VSS rppd w=1u l=5u
xr3tap_12 r3tap_11 r3tap_12 VSS rppd w=1u l=5u
xr3tap_13 r3tap_12 r3tap_13 VSS rppd w=1u l=5u
xr3tap_14 r3tap_13 r3tap_14 VSS rppd w=1u l=5u
xr3tap_15 r3tap_14 r3tap_15 VSS rppd w=1u l=5u
xr3tap_16 r3tap_15 r3tap_16 VSS rppd w=1u l=5u
xr3tap_17 r3tap_16 r3tap_17 VSS rppd w=1u l=5u
xr3tap_18 r3tap_17 r3tap_18 VSS rppd w=1u l=5u
xr3tap_19 r3tap_18 r3tap_19 VSS rppd w=1u l=5u
xr3tap_20 r3tap_19 r3tap_20 VSS rppd w=1u l=5u
xr3tap_21 r3tap_20 r3tap_21 VSS rppd w=1u l=5u
xr3tap_22 r3tap_21 r3tap_22 VSS rppd w=1u l=5u
xr3tap_23 r3tap_22 r3tap_23 VSS rppd w=1u l=5u
xr3tap_24 r3tap_23 r3tap_24 VSS rppd w=1u l=5u
xr3tap_25 r3tap_24 r3tap_25 VSS rppd w=1u l=5u
xr3tap_26 r3tap_25 r3tap_26 VSS rppd w=1u l=5u
xr3tap_27 r3tap_26 r3tap_27 VSS rppd w=1u l=5u
xr3tap_28 r3tap_27 r3tap_28 VSS rppd w=1u l=5u
xr3tap_29 r3tap_28 r3tap_29 VSS rppd w=1u l=5u
xr3tap_30 r3tap_29 r3tap_30 VSS rppd w=1u l=5u
xr3tap_31 r3tap_30 r3tap_31 VSS rppd w=1u l=5u
xr3tap_32 r3tap_31 r3tap_32 VSS rppd w=1u l=5u
xr3tap_33 r3tap_32 r3tap_33 VSS rppd w=1u l=5u
xr3tap_34 r3tap_33 r3tap_34 VSS rppd w=1u l=5u
xr3tap_35 r3tap_34 r3tap_35 VSS rppd w=1u l=5u
xr3tap_36 r3tap_35 r3tap_36 VSS rppd w=1u l=5u
xr3tap_37 r3tap_36 r3tap_37 VSS rppd w=1u l=5u
xr3tap_38 r3tap_37 r3tap_38 VSS rppd w=1u l=5u
xr3tap_39 r3tap_38 r3tap_39 VSS rppd w=1u l=5u
xr3tap_40 r3tap_39 r3tap_40 VSS rppd w=1u l=5u
xr3tap_41 r3tap_40 r3tap_41 VSS rppd w=1u l=5u
xr3tap_42 r3tap_41 r3tap_42 VSS rppd w=1u l=5u
xr3tap_43 r3tap_42 r3tap_43 VSS rppd w=1u l=5u
xr3tap_44 r3tap_43 r3tap_44 VSS rppd w=1u l=5u
xr3tap_45 r3tap_44 VSS VSS rppd w=1u l=5u

* Resistor dummies at both ends of each group
xr1_dummy1 VSS VSS VSS rppd w=1u l=5u
xr1_dummy2 VSS VSS VSS rppd w=1u l=5u
xr1_dummy3 VSS VSS VSS rppd w=1u l=5u
xr1_dummy4 VSS VSS VSS rppd w=1u l=5u
xr2b_dummy1 VSS VSS VSS rppd w=1u l=5u
xr2b_dummy2 VSS VSS VSS rppd w=1u l=5u
xr2b_dummy3 VSS VSS VSS rppd w=1u l=5u
xr2b_dummy4 VSS VSS VSS rppd w=1u l=5u
xr2a_dummy1 VSS VSS VSS rppd w=1u l=5u
xr2a_dummy2 VSS VSS VSS rppd w=1u l=5u
xr2a_dummy3 VSS VSS VSS rppd w=1u l=5u
xr2a_dummy4 VSS VSS VSS rppd w=1u l=5u
xr3_dummy1 VSS VSS VSS rppd w=1u l=5u
xr3_dummy2 VSS VSS VSS rppd w=1u l=5u
xr3_dummy3 VSS VSS VSS rppd w=1u l=5u
xr3_dummy4 VSS VSS VSS rppd w=1u l=5u

* Input pair, cross-coupled: 2 x 4/20 um a side (160 um2) for 0.44 mV offset sigma
xpair_a1 pair_a node_a tail VSS sg13_lv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpair_b1 pair_b node_b tail VSS sg13_lv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpair_b2 pair_b node_b tail VSS sg13_lv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpair_a2 pair_a node_a tail VSS sg13_lv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Lag capacitor on node_a, 2 x 40/40 um cap_cmim (4.8 pF). The pair's gates load both nodes
* alike, so node_b (R2b) was four times slower than node_a (R2a = R2b/4); when the currents
* fell after an overshoot, node_b stayed high, the OTA read 'too much current' and drove the
* core to zero (start-up at -20 C). With this capacitor node_a is the slower node on a fall.
xlag_a_1 node_a VSS cap_cmim w=40u l=40u
xlag_a_2 node_a VSS cap_cmim w=40u l=40u

.ends reuvref_core
