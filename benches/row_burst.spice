rvg_pr_0 vg_pr vg_pr_1 {r_vg_pr/2}
rvg_pr_1 vg_pr_1 vg_pr_2 {r_vg_pr}
rvg_pr_2 vg_pr_2 vg_pr_3 {r_vg_pr}
rvg_pr_3 vg_pr_3 vg_pr_4 {r_vg_pr}
rvg_pr_4 vg_pr_4 vg_pr_5 {r_vg_pr}
rvg_pr_5 vg_pr_5 vg_pr_6 {r_vg_pr}
rvg_pr_6 vg_pr_6 vg_pr_7 {r_vg_pr}
rvg_pr_7 vg_pr_7 vg_pr_8 {r_vg_pr}
rvg_pr_8 vg_pr_8 vg_pr_9 {r_vg_pr}
rvg_pr_9 vg_pr_9 vg_pr_10 {r_vg_pr}
rvg_pr_10 vg_pr_10 vg_pr_11 {r_vg_pr}
rvg_pr_11 vg_pr_11 vg_pr_12 {r_vg_pr}
rvg_pr_12 vg_pr_12 vg_pr_13 {r_vg_pr}
rvg_pr_13 vg_pr_13 vg_pr_14 {r_vg_pr}
rvg_pr_14 vg_pr_14 vg_pr_15 {r_vg_pr}
rvg_pr_15 vg_pr_15 vg_pr_16 {r_vg_pr}
rvg_pr_16 vg_pr_16 vg_pr_17 {r_vg_pr}
rvg_pr_17 vg_pr_17 vg_pr_18 {r_vg_pr}
rvg_pr_18 vg_pr_18 vg_pr_19 {r_vg_pr}
rvg_pr_19 vg_pr_19 vg_pr_20 {r_vg_pr}
rvg_pr_20 vg_pr_20 vg_pr_21 {r_vg_pr}
rvg_pr_21 vg_pr_21 vg_pr_22 {r_vg_pr}
rvg_pr_22 vg_pr_22 vg_pr_23 {r_vg_pr}
rvg_pr_23 vg_pr_23 vg_pr_24 {r_vg_pr}
rvg_pr_24 vg_pr_24 vg_pr_25 {r_vg_pr}
rvg_pr_25 vg_pr_25 vg_pr_26 {r_vg_pr}
rvg_pr_26 vg_pr_26 vg_pr_27 {r_vg_pr}
rvg_pr_27 vg_pr_27 vg_pr_28 {r_vg_pr}
rvg_pr_28 vg_pr_28 vg_pr_29 {r_vg_pr}
rvg_pr_29 vg_pr_29 vg_pr_30 {r_vg_pr}
rvg_pr_30 vg_pr_30 vg_pr_31 {r_vg_pr}
rvg_pr_31 vg_pr_31 vg_pr_32 {r_vg_pr}
rvg_pr_32 vg_pr_32 vg_pr_33 {r_vg_pr}
rvg_pr_33 vg_pr_33 vg_pr_34 {r_vg_pr}
rvg_pr_34 vg_pr_34 vg_pr_35 {r_vg_pr}
rvg_pr_35 vg_pr_35 vg_pr_36 {r_vg_pr}
rvg_pr_36 vg_pr_36 vg_pr_37 {r_vg_pr}
rvg_pr_37 vg_pr_37 vg_pr_38 {r_vg_pr}
rvg_pr_38 vg_pr_38 vg_pr_39 {r_vg_pr}
rvg_pr_39 vg_pr_39 vg_pr_40 {r_vg_pr}
rvg_pr_40 vg_pr_40 vg_pr_41 {r_vg_pr}
rvg_pr_41 vg_pr_41 vg_pr_42 {r_vg_pr}
rvg_pr_42 vg_pr_42 vg_pr_43 {r_vg_pr}
rvg_pr_43 vg_pr_43 vg_pr_44 {r_vg_pr}
rvg_pr_44 vg_pr_44 vg_pr_45 {r_vg_pr}
rvg_pr_45 vg_pr_45 vg_pr_46 {r_vg_pr}
rvg_pr_46 vg_pr_46 vg_pr_47 {r_vg_pr}
rvg_pr_47 vg_pr_47 vg_pr_48 {r_vg_pr}
rvg_pr_48 vg_pr_48 vg_pr_49 {r_vg_pr}
rvg_pr_49 vg_pr_49 vg_pr_50 {r_vg_pr}
rvg_pr_50 vg_pr_50 vg_pr_51 {r_vg_pr}
rvg_pr_51 vg_pr_51 vg_pr_52 {r_vg_pr}
rvg_pr_52 vg_pr_52 vg_pr_53 {r_vg_pr}
rvg_pr_53 vg_pr_53 vg_pr_54 {r_vg_pr}
rvg_pr_54 vg_pr_54 vg_pr_55 {r_vg_pr}
rvg_pr_55 vg_pr_55 vg_pr_56 {r_vg_pr}
rvg_pr_56 vg_pr_56 vg_pr_57 {r_vg_pr}
rvg_pr_57 vg_pr_57 vg_pr_58 {r_vg_pr}
rvg_pr_58 vg_pr_58 vg_pr_59 {r_vg_pr}
rvg_pr_59 vg_pr_59 vg_pr_60 {r_vg_pr}
rvg_pr_60 vg_pr_60 vg_pr_61 {r_vg_pr}
rvg_pr_61 vg_pr_61 vg_pr_62 {r_vg_pr}
rvg_pr_62 vg_pr_62 vg_pr_63 {r_vg_pr}
rvg_pr_63 vg_pr_63 vg_pr_64 {r_vg_pr}
rvg_pr_64 vg_pr_64 vg_pr_65 {r_vg_pr}
rvg_pr_65 vg_pr_65 vg_pr {r_vg_pr/2}
rvb_pr_0 vb_pr vb_pr_1 {r_vb_pr/2}
rvb_pr_1 vb_pr_1 vb_pr_2 {r_vb_pr}
rvb_pr_2 vb_pr_2 vb_pr_3 {r_vb_pr}
rvb_pr_3 vb_pr_3 vb_pr_4 {r_vb_pr}
rvb_pr_4 vb_pr_4 vb_pr_5 {r_vb_pr}
rvb_pr_5 vb_pr_5 vb_pr_6 {r_vb_pr}
rvb_pr_6 vb_pr_6 vb_pr_7 {r_vb_pr}
rvb_pr_7 vb_pr_7 vb_pr_8 {r_vb_pr}
rvb_pr_8 vb_pr_8 vb_pr_9 {r_vb_pr}
rvb_pr_9 vb_pr_9 vb_pr_10 {r_vb_pr}
rvb_pr_10 vb_pr_10 vb_pr_11 {r_vb_pr}
rvb_pr_11 vb_pr_11 vb_pr_12 {r_vb_pr}
rvb_pr_12 vb_pr_12 vb_pr_13 {r_vb_pr}
rvb_pr_13 vb_pr_13 vb_pr_14 {r_vb_pr}
rvb_pr_14 vb_pr_14 vb_pr_15 {r_vb_pr}
rvb_pr_15 vb_pr_15 vb_pr_16 {r_vb_pr}
rvb_pr_16 vb_pr_16 vb_pr_17 {r_vb_pr}
rvb_pr_17 vb_pr_17 vb_pr_18 {r_vb_pr}
rvb_pr_18 vb_pr_18 vb_pr_19 {r_vb_pr}
rvb_pr_19 vb_pr_19 vb_pr_20 {r_vb_pr}
rvb_pr_20 vb_pr_20 vb_pr_21 {r_vb_pr}
rvb_pr_21 vb_pr_21 vb_pr_22 {r_vb_pr}
rvb_pr_22 vb_pr_22 vb_pr_23 {r_vb_pr}
rvb_pr_23 vb_pr_23 vb_pr_24 {r_vb_pr}
rvb_pr_24 vb_pr_24 vb_pr_25 {r_vb_pr}
rvb_pr_25 vb_pr_25 vb_pr_26 {r_vb_pr}
rvb_pr_26 vb_pr_26 vb_pr_27 {r_vb_pr}
rvb_pr_27 vb_pr_27 vb_pr_28 {r_vb_pr}
rvb_pr_28 vb_pr_28 vb_pr_29 {r_vb_pr}
rvb_pr_29 vb_pr_29 vb_pr_30 {r_vb_pr}
rvb_pr_30 vb_pr_30 vb_pr_31 {r_vb_pr}
rvb_pr_31 vb_pr_31 vb_pr_32 {r_vb_pr}
rvb_pr_32 vb_pr_32 vb_pr_33 {r_vb_pr}
rvb_pr_33 vb_pr_33 vb_pr_34 {r_vb_pr}
rvb_pr_34 vb_pr_34 vb_pr_35 {r_vb_pr}
rvb_pr_35 vb_pr_35 vb_pr_36 {r_vb_pr}
rvb_pr_36 vb_pr_36 vb_pr_37 {r_vb_pr}
rvb_pr_37 vb_pr_37 vb_pr_38 {r_vb_pr}
rvb_pr_38 vb_pr_38 vb_pr_39 {r_vb_pr}
rvb_pr_39 vb_pr_39 vb_pr_40 {r_vb_pr}
rvb_pr_40 vb_pr_40 vb_pr_41 {r_vb_pr}
rvb_pr_41 vb_pr_41 vb_pr_42 {r_vb_pr}
rvb_pr_42 vb_pr_42 vb_pr_43 {r_vb_pr}
rvb_pr_43 vb_pr_43 vb_pr_44 {r_vb_pr}
rvb_pr_44 vb_pr_44 vb_pr_45 {r_vb_pr}
rvb_pr_45 vb_pr_45 vb_pr_46 {r_vb_pr}
rvb_pr_46 vb_pr_46 vb_pr_47 {r_vb_pr}
rvb_pr_47 vb_pr_47 vb_pr_48 {r_vb_pr}
rvb_pr_48 vb_pr_48 vb_pr_49 {r_vb_pr}
rvb_pr_49 vb_pr_49 vb_pr_50 {r_vb_pr}
rvb_pr_50 vb_pr_50 vb_pr_51 {r_vb_pr}
rvb_pr_51 vb_pr_51 vb_pr_52 {r_vb_pr}
rvb_pr_52 vb_pr_52 vb_pr_53 {r_vb_pr}
rvb_pr_53 vb_pr_53 vb_pr_54 {r_vb_pr}
rvb_pr_54 vb_pr_54 vb_pr_55 {r_vb_pr}
rvb_pr_55 vb_pr_55 vb_pr_56 {r_vb_pr}
rvb_pr_56 vb_pr_56 vb_pr_57 {r_vb_pr}
rvb_pr_57 vb_pr_57 vb_pr_58 {r_vb_pr}
rvb_pr_58 vb_pr_58 vb_pr_59 {r_vb_pr}
rvb_pr_59 vb_pr_59 vb_pr_60 {r_vb_pr}
rvb_pr_60 vb_pr_60 vb_pr_61 {r_vb_pr}
rvb_pr_61 vb_pr_61 vb_pr_62 {r_vb_pr}
rvb_pr_62 vb_pr_62 vb_pr_63 {r_vb_pr}
rvb_pr_63 vb_pr_63 vb_pr_64 {r_vb_pr}
rvb_pr_64 vb_pr_64 vb_pr_65 {r_vb_pr}
rvb_pr_65 vb_pr_65 vb_pr {r_vb_pr/2}
rvadc1_0 vadc1 vadc1_1 {r_vadc1/2}
rvadc1_1 vadc1_1 vadc1_2 {r_vadc1}
rvadc1_2 vadc1_2 vadc1_3 {r_vadc1}
rvadc1_3 vadc1_3 vadc1_4 {r_vadc1}
rvadc1_4 vadc1_4 vadc1_5 {r_vadc1}
rvadc1_5 vadc1_5 vadc1_6 {r_vadc1}
rvadc1_6 vadc1_6 vadc1_7 {r_vadc1}
rvadc1_7 vadc1_7 vadc1_8 {r_vadc1}
rvadc1_8 vadc1_8 vadc1_9 {r_vadc1}
rvadc1_9 vadc1_9 vadc1_10 {r_vadc1}
rvadc1_10 vadc1_10 vadc1_11 {r_vadc1}
rvadc1_11 vadc1_11 vadc1_12 {r_vadc1}
rvadc1_12 vadc1_12 vadc1_13 {r_vadc1}
rvadc1_13 vadc1_13 vadc1_14 {r_vadc1}
rvadc1_14 vadc1_14 vadc1_15 {r_vadc1}
rvadc1_15 vadc1_15 vadc1_16 {r_vadc1}
rvadc1_16 vadc1_16 vadc1_17 {r_vadc1}
rvadc1_17 vadc1_17 vadc1_18 {r_vadc1}
rvadc1_18 vadc1_18 vadc1_19 {r_vadc1}
rvadc1_19 vadc1_19 vadc1_20 {r_vadc1}
rvadc1_20 vadc1_20 vadc1_21 {r_vadc1}
rvadc1_21 vadc1_21 vadc1_22 {r_vadc1}
rvadc1_22 vadc1_22 vadc1_23 {r_vadc1}
rvadc1_23 vadc1_23 vadc1_24 {r_vadc1}
rvadc1_24 vadc1_24 vadc1_25 {r_vadc1}
rvadc1_25 vadc1_25 vadc1_26 {r_vadc1}
rvadc1_26 vadc1_26 vadc1_27 {r_vadc1}
rvadc1_27 vadc1_27 vadc1_28 {r_vadc1}
rvadc1_28 vadc1_28 vadc1_29 {r_vadc1}
rvadc1_29 vadc1_29 vadc1_30 {r_vadc1}
rvadc1_30 vadc1_30 vadc1_31 {r_vadc1}
rvadc1_31 vadc1_31 vadc1_32 {r_vadc1}
rvadc1_32 vadc1_32 vadc1_33 {r_vadc1}
rvadc1_33 vadc1_33 vadc1_34 {r_vadc1}
rvadc1_34 vadc1_34 vadc1_35 {r_vadc1}
rvadc1_35 vadc1_35 vadc1_36 {r_vadc1}
rvadc1_36 vadc1_36 vadc1_37 {r_vadc1}
rvadc1_37 vadc1_37 vadc1_38 {r_vadc1}
rvadc1_38 vadc1_38 vadc1_39 {r_vadc1}
rvadc1_39 vadc1_39 vadc1_40 {r_vadc1}
rvadc1_40 vadc1_40 vadc1_41 {r_vadc1}
rvadc1_41 vadc1_41 vadc1_42 {r_vadc1}
rvadc1_42 vadc1_42 vadc1_43 {r_vadc1}
rvadc1_43 vadc1_43 vadc1_44 {r_vadc1}
rvadc1_44 vadc1_44 vadc1_45 {r_vadc1}
rvadc1_45 vadc1_45 vadc1_46 {r_vadc1}
rvadc1_46 vadc1_46 vadc1_47 {r_vadc1}
rvadc1_47 vadc1_47 vadc1_48 {r_vadc1}
rvadc1_48 vadc1_48 vadc1_49 {r_vadc1}
rvadc1_49 vadc1_49 vadc1_50 {r_vadc1}
rvadc1_50 vadc1_50 vadc1_51 {r_vadc1}
rvadc1_51 vadc1_51 vadc1_52 {r_vadc1}
rvadc1_52 vadc1_52 vadc1_53 {r_vadc1}
rvadc1_53 vadc1_53 vadc1_54 {r_vadc1}
rvadc1_54 vadc1_54 vadc1_55 {r_vadc1}
rvadc1_55 vadc1_55 vadc1_56 {r_vadc1}
rvadc1_56 vadc1_56 vadc1_57 {r_vadc1}
rvadc1_57 vadc1_57 vadc1_58 {r_vadc1}
rvadc1_58 vadc1_58 vadc1_59 {r_vadc1}
rvadc1_59 vadc1_59 vadc1_60 {r_vadc1}
rvadc1_60 vadc1_60 vadc1_61 {r_vadc1}
rvadc1_61 vadc1_61 vadc1_62 {r_vadc1}
rvadc1_62 vadc1_62 vadc1_63 {r_vadc1}
rvadc1_63 vadc1_63 vadc1_64 {r_vadc1}
rvadc1_64 vadc1_64 vadc1_65 {r_vadc1}
rvadc1_65 vadc1_65 vadc1 {r_vadc1/2}
rvadc2_0 vadc2 vadc2_1 {r_vadc2/2}
rvadc2_1 vadc2_1 vadc2_2 {r_vadc2}
rvadc2_2 vadc2_2 vadc2_3 {r_vadc2}
rvadc2_3 vadc2_3 vadc2_4 {r_vadc2}
rvadc2_4 vadc2_4 vadc2_5 {r_vadc2}
rvadc2_5 vadc2_5 vadc2_6 {r_vadc2}
rvadc2_6 vadc2_6 vadc2_7 {r_vadc2}
rvadc2_7 vadc2_7 vadc2_8 {r_vadc2}
rvadc2_8 vadc2_8 vadc2_9 {r_vadc2}
rvadc2_9 vadc2_9 vadc2_10 {r_vadc2}
rvadc2_10 vadc2_10 vadc2_11 {r_vadc2}
rvadc2_11 vadc2_11 vadc2_12 {r_vadc2}
rvadc2_12 vadc2_12 vadc2_13 {r_vadc2}
rvadc2_13 vadc2_13 vadc2_14 {r_vadc2}
rvadc2_14 vadc2_14 vadc2_15 {r_vadc2}
rvadc2_15 vadc2_15 vadc2_16 {r_vadc2}
rvadc2_16 vadc2_16 vadc2_17 {r_vadc2}
rvadc2_17 vadc2_17 vadc2_18 {r_vadc2}
rvadc2_18 vadc2_18 vadc2_19 {r_vadc2}
rvadc2_19 vadc2_19 vadc2_20 {r_vadc2}
rvadc2_20 vadc2_20 vadc2_21 {r_vadc2}
rvadc2_21 vadc2_21 vadc2_22 {r_vadc2}
rvadc2_22 vadc2_22 vadc2_23 {r_vadc2}
rvadc2_23 vadc2_23 vadc2_24 {r_vadc2}
rvadc2_24 vadc2_24 vadc2_25 {r_vadc2}
rvadc2_25 vadc2_25 vadc2_26 {r_vadc2}
rvadc2_26 vadc2_26 vadc2_27 {r_vadc2}
rvadc2_27 vadc2_27 vadc2_28 {r_vadc2}
rvadc2_28 vadc2_28 vadc2_29 {r_vadc2}
rvadc2_29 vadc2_29 vadc2_30 {r_vadc2}
rvadc2_30 vadc2_30 vadc2_31 {r_vadc2}
rvadc2_31 vadc2_31 vadc2_32 {r_vadc2}
rvadc2_32 vadc2_32 vadc2_33 {r_vadc2}
rvadc2_33 vadc2_33 vadc2_34 {r_vadc2}
rvadc2_34 vadc2_34 vadc2_35 {r_vadc2}
rvadc2_35 vadc2_35 vadc2_36 {r_vadc2}
rvadc2_36 vadc2_36 vadc2_37 {r_vadc2}
rvadc2_37 vadc2_37 vadc2_38 {r_vadc2}
rvadc2_38 vadc2_38 vadc2_39 {r_vadc2}
rvadc2_39 vadc2_39 vadc2_40 {r_vadc2}
rvadc2_40 vadc2_40 vadc2_41 {r_vadc2}
rvadc2_41 vadc2_41 vadc2_42 {r_vadc2}
rvadc2_42 vadc2_42 vadc2_43 {r_vadc2}
rvadc2_43 vadc2_43 vadc2_44 {r_vadc2}
rvadc2_44 vadc2_44 vadc2_45 {r_vadc2}
rvadc2_45 vadc2_45 vadc2_46 {r_vadc2}
rvadc2_46 vadc2_46 vadc2_47 {r_vadc2}
rvadc2_47 vadc2_47 vadc2_48 {r_vadc2}
rvadc2_48 vadc2_48 vadc2_49 {r_vadc2}
rvadc2_49 vadc2_49 vadc2_50 {r_vadc2}
rvadc2_50 vadc2_50 vadc2_51 {r_vadc2}
rvadc2_51 vadc2_51 vadc2_52 {r_vadc2}
rvadc2_52 vadc2_52 vadc2_53 {r_vadc2}
rvadc2_53 vadc2_53 vadc2_54 {r_vadc2}
rvadc2_54 vadc2_54 vadc2_55 {r_vadc2}
rvadc2_55 vadc2_55 vadc2_56 {r_vadc2}
rvadc2_56 vadc2_56 vadc2_57 {r_vadc2}
rvadc2_57 vadc2_57 vadc2_58 {r_vadc2}
rvadc2_58 vadc2_58 vadc2_59 {r_vadc2}
rvadc2_59 vadc2_59 vadc2_60 {r_vadc2}
rvadc2_60 vadc2_60 vadc2_61 {r_vadc2}
rvadc2_61 vadc2_61 vadc2_62 {r_vadc2}
rvadc2_62 vadc2_62 vadc2_63 {r_vadc2}
rvadc2_63 vadc2_63 vadc2_64 {r_vadc2}
rvadc2_64 vadc2_64 vadc2_65 {r_vadc2}
rvadc2_65 vadc2_65 vadc2 {r_vadc2/2}
rvb_sf_0 vb_sf vb_sf_1 {r_vb_sf/2}
rvb_sf_1 vb_sf_1 vb_sf_2 {r_vb_sf}
rvb_sf_2 vb_sf_2 vb_sf_3 {r_vb_sf}
rvb_sf_3 vb_sf_3 vb_sf_4 {r_vb_sf}
rvb_sf_4 vb_sf_4 vb_sf_5 {r_vb_sf}
rvb_sf_5 vb_sf_5 vb_sf_6 {r_vb_sf}
rvb_sf_6 vb_sf_6 vb_sf_7 {r_vb_sf}
rvb_sf_7 vb_sf_7 vb_sf_8 {r_vb_sf}
rvb_sf_8 vb_sf_8 vb_sf_9 {r_vb_sf}
rvb_sf_9 vb_sf_9 vb_sf_10 {r_vb_sf}
rvb_sf_10 vb_sf_10 vb_sf_11 {r_vb_sf}
rvb_sf_11 vb_sf_11 vb_sf_12 {r_vb_sf}
rvb_sf_12 vb_sf_12 vb_sf_13 {r_vb_sf}
rvb_sf_13 vb_sf_13 vb_sf_14 {r_vb_sf}
rvb_sf_14 vb_sf_14 vb_sf_15 {r_vb_sf}
rvb_sf_15 vb_sf_15 vb_sf_16 {r_vb_sf}
rvb_sf_16 vb_sf_16 vb_sf_17 {r_vb_sf}
rvb_sf_17 vb_sf_17 vb_sf_18 {r_vb_sf}
rvb_sf_18 vb_sf_18 vb_sf_19 {r_vb_sf}
rvb_sf_19 vb_sf_19 vb_sf_20 {r_vb_sf}
rvb_sf_20 vb_sf_20 vb_sf_21 {r_vb_sf}
rvb_sf_21 vb_sf_21 vb_sf_22 {r_vb_sf}
rvb_sf_22 vb_sf_22 vb_sf_23 {r_vb_sf}
rvb_sf_23 vb_sf_23 vb_sf_24 {r_vb_sf}
rvb_sf_24 vb_sf_24 vb_sf_25 {r_vb_sf}
rvb_sf_25 vb_sf_25 vb_sf_26 {r_vb_sf}
rvb_sf_26 vb_sf_26 vb_sf_27 {r_vb_sf}
rvb_sf_27 vb_sf_27 vb_sf_28 {r_vb_sf}
rvb_sf_28 vb_sf_28 vb_sf_29 {r_vb_sf}
rvb_sf_29 vb_sf_29 vb_sf_30 {r_vb_sf}
rvb_sf_30 vb_sf_30 vb_sf_31 {r_vb_sf}
rvb_sf_31 vb_sf_31 vb_sf_32 {r_vb_sf}
rvb_sf_32 vb_sf_32 vb_sf_33 {r_vb_sf}
rvb_sf_33 vb_sf_33 vb_sf_34 {r_vb_sf}
rvb_sf_34 vb_sf_34 vb_sf_35 {r_vb_sf}
rvb_sf_35 vb_sf_35 vb_sf_36 {r_vb_sf}
rvb_sf_36 vb_sf_36 vb_sf_37 {r_vb_sf}
rvb_sf_37 vb_sf_37 vb_sf_38 {r_vb_sf}
rvb_sf_38 vb_sf_38 vb_sf_39 {r_vb_sf}
rvb_sf_39 vb_sf_39 vb_sf_40 {r_vb_sf}
rvb_sf_40 vb_sf_40 vb_sf_41 {r_vb_sf}
rvb_sf_41 vb_sf_41 vb_sf_42 {r_vb_sf}
rvb_sf_42 vb_sf_42 vb_sf_43 {r_vb_sf}
rvb_sf_43 vb_sf_43 vb_sf_44 {r_vb_sf}
rvb_sf_44 vb_sf_44 vb_sf_45 {r_vb_sf}
rvb_sf_45 vb_sf_45 vb_sf_46 {r_vb_sf}
rvb_sf_46 vb_sf_46 vb_sf_47 {r_vb_sf}
rvb_sf_47 vb_sf_47 vb_sf_48 {r_vb_sf}
rvb_sf_48 vb_sf_48 vb_sf_49 {r_vb_sf}
rvb_sf_49 vb_sf_49 vb_sf_50 {r_vb_sf}
rvb_sf_50 vb_sf_50 vb_sf_51 {r_vb_sf}
rvb_sf_51 vb_sf_51 vb_sf_52 {r_vb_sf}
rvb_sf_52 vb_sf_52 vb_sf_53 {r_vb_sf}
rvb_sf_53 vb_sf_53 vb_sf_54 {r_vb_sf}
rvb_sf_54 vb_sf_54 vb_sf_55 {r_vb_sf}
rvb_sf_55 vb_sf_55 vb_sf_56 {r_vb_sf}
rvb_sf_56 vb_sf_56 vb_sf_57 {r_vb_sf}
rvb_sf_57 vb_sf_57 vb_sf_58 {r_vb_sf}
rvb_sf_58 vb_sf_58 vb_sf_59 {r_vb_sf}
rvb_sf_59 vb_sf_59 vb_sf_60 {r_vb_sf}
rvb_sf_60 vb_sf_60 vb_sf_61 {r_vb_sf}
rvb_sf_61 vb_sf_61 vb_sf_62 {r_vb_sf}
rvb_sf_62 vb_sf_62 vb_sf_63 {r_vb_sf}
rvb_sf_63 vb_sf_63 vb_sf_64 {r_vb_sf}
rvb_sf_64 vb_sf_64 vb_sf_65 {r_vb_sf}
rvb_sf_65 vb_sf_65 vb_sf {r_vb_sf/2}
rvref_0 vref vref_1 {r_vref/2}
rvref_1 vref_1 vref_2 {r_vref}
rvref_2 vref_2 vref_3 {r_vref}
rvref_3 vref_3 vref_4 {r_vref}
rvref_4 vref_4 vref_5 {r_vref}
rvref_5 vref_5 vref_6 {r_vref}
rvref_6 vref_6 vref_7 {r_vref}
rvref_7 vref_7 vref_8 {r_vref}
rvref_8 vref_8 vref_9 {r_vref}
rvref_9 vref_9 vref_10 {r_vref}
rvref_10 vref_10 vref_11 {r_vref}
rvref_11 vref_11 vref_12 {r_vref}
rvref_12 vref_12 vref_13 {r_vref}
rvref_13 vref_13 vref_14 {r_vref}
rvref_14 vref_14 vref_15 {r_vref}
rvref_15 vref_15 vref_16 {r_vref}
rvref_16 vref_16 vref_17 {r_vref}
rvref_17 vref_17 vref_18 {r_vref}
rvref_18 vref_18 vref_19 {r_vref}
rvref_19 vref_19 vref_20 {r_vref}
rvref_20 vref_20 vref_21 {r_vref}
rvref_21 vref_21 vref_22 {r_vref}
rvref_22 vref_22 vref_23 {r_vref}
rvref_23 vref_23 vref_24 {r_vref}
rvref_24 vref_24 vref_25 {r_vref}
rvref_25 vref_25 vref_26 {r_vref}
rvref_26 vref_26 vref_27 {r_vref}
rvref_27 vref_27 vref_28 {r_vref}
rvref_28 vref_28 vref_29 {r_vref}
rvref_29 vref_29 vref_30 {r_vref}
rvref_30 vref_30 vref_31 {r_vref}
rvref_31 vref_31 vref_32 {r_vref}
rvref_32 vref_32 vref_33 {r_vref}
rvref_33 vref_33 vref_34 {r_vref}
rvref_34 vref_34 vref_35 {r_vref}
rvref_35 vref_35 vref_36 {r_vref}
rvref_36 vref_36 vref_37 {r_vref}
rvref_37 vref_37 vref_38 {r_vref}
rvref_38 vref_38 vref_39 {r_vref}
rvref_39 vref_39 vref_40 {r_vref}
rvref_40 vref_40 vref_41 {r_vref}
rvref_41 vref_41 vref_42 {r_vref}
rvref_42 vref_42 vref_43 {r_vref}
rvref_43 vref_43 vref_44 {r_vref}
rvref_44 vref_44 vref_45 {r_vref}
rvref_45 vref_45 vref_46 {r_vref}
rvref_46 vref_46 vref_47 {r_vref}
rvref_47 vref_47 vref_48 {r_vref}
rvref_48 vref_48 vref_49 {r_vref}
rvref_49 vref_49 vref_50 {r_vref}
rvref_50 vref_50 vref_51 {r_vref}
rvref_51 vref_51 vref_52 {r_vref}
rvref_52 vref_52 vref_53 {r_vref}
rvref_53 vref_53 vref_54 {r_vref}
rvref_54 vref_54 vref_55 {r_vref}
rvref_55 vref_55 vref_56 {r_vref}
rvref_56 vref_56 vref_57 {r_vref}
rvref_57 vref_57 vref_58 {r_vref}
rvref_58 vref_58 vref_59 {r_vref}
rvref_59 vref_59 vref_60 {r_vref}
rvref_60 vref_60 vref_61 {r_vref}
rvref_61 vref_61 vref_62 {r_vref}
rvref_62 vref_62 vref_63 {r_vref}
rvref_63 vref_63 vref_64 {r_vref}
rvref_64 vref_64 vref_65 {r_vref}
rvref_65 vref_65 vref {r_vref/2}
rvon_0 von von_1 {r_von/2}
rvon_1 von_1 von_2 {r_von}
rvon_2 von_2 von_3 {r_von}
rvon_3 von_3 von_4 {r_von}
rvon_4 von_4 von_5 {r_von}
rvon_5 von_5 von_6 {r_von}
rvon_6 von_6 von_7 {r_von}
rvon_7 von_7 von_8 {r_von}
rvon_8 von_8 von_9 {r_von}
rvon_9 von_9 von_10 {r_von}
rvon_10 von_10 von_11 {r_von}
rvon_11 von_11 von_12 {r_von}
rvon_12 von_12 von_13 {r_von}
rvon_13 von_13 von_14 {r_von}
rvon_14 von_14 von_15 {r_von}
rvon_15 von_15 von_16 {r_von}
rvon_16 von_16 von_17 {r_von}
rvon_17 von_17 von_18 {r_von}
rvon_18 von_18 von_19 {r_von}
rvon_19 von_19 von_20 {r_von}
rvon_20 von_20 von_21 {r_von}
rvon_21 von_21 von_22 {r_von}
rvon_22 von_22 von_23 {r_von}
rvon_23 von_23 von_24 {r_von}
rvon_24 von_24 von_25 {r_von}
rvon_25 von_25 von_26 {r_von}
rvon_26 von_26 von_27 {r_von}
rvon_27 von_27 von_28 {r_von}
rvon_28 von_28 von_29 {r_von}
rvon_29 von_29 von_30 {r_von}
rvon_30 von_30 von_31 {r_von}
rvon_31 von_31 von_32 {r_von}
rvon_32 von_32 von_33 {r_von}
rvon_33 von_33 von_34 {r_von}
rvon_34 von_34 von_35 {r_von}
rvon_35 von_35 von_36 {r_von}
rvon_36 von_36 von_37 {r_von}
rvon_37 von_37 von_38 {r_von}
rvon_38 von_38 von_39 {r_von}
rvon_39 von_39 von_40 {r_von}
rvon_40 von_40 von_41 {r_von}
rvon_41 von_41 von_42 {r_von}
rvon_42 von_42 von_43 {r_von}
rvon_43 von_43 von_44 {r_von}
rvon_44 von_44 von_45 {r_von}
rvon_45 von_45 von_46 {r_von}
rvon_46 von_46 von_47 {r_von}
rvon_47 von_47 von_48 {r_von}
rvon_48 von_48 von_49 {r_von}
rvon_49 von_49 von_50 {r_von}
rvon_50 von_50 von_51 {r_von}
rvon_51 von_51 von_52 {r_von}
rvon_52 von_52 von_53 {r_von}
rvon_53 von_53 von_54 {r_von}
rvon_54 von_54 von_55 {r_von}
rvon_55 von_55 von_56 {r_von}
rvon_56 von_56 von_57 {r_von}
rvon_57 von_57 von_58 {r_von}
rvon_58 von_58 von_59 {r_von}
rvon_59 von_59 von_60 {r_von}
rvon_60 von_60 von_61 {r_von}
rvon_61 von_61 von_62 {r_von}
rvon_62 von_62 von_63 {r_von}
rvon_63 von_63 von_64 {r_von}
rvon_64 von_64 von_65 {r_von}
rvon_65 von_65 von {r_von/2}
rvoff_0 voff voff_1 {r_voff/2}
rvoff_1 voff_1 voff_2 {r_voff}
rvoff_2 voff_2 voff_3 {r_voff}
rvoff_3 voff_3 voff_4 {r_voff}
rvoff_4 voff_4 voff_5 {r_voff}
rvoff_5 voff_5 voff_6 {r_voff}
rvoff_6 voff_6 voff_7 {r_voff}
rvoff_7 voff_7 voff_8 {r_voff}
rvoff_8 voff_8 voff_9 {r_voff}
rvoff_9 voff_9 voff_10 {r_voff}
rvoff_10 voff_10 voff_11 {r_voff}
rvoff_11 voff_11 voff_12 {r_voff}
rvoff_12 voff_12 voff_13 {r_voff}
rvoff_13 voff_13 voff_14 {r_voff}
rvoff_14 voff_14 voff_15 {r_voff}
rvoff_15 voff_15 voff_16 {r_voff}
rvoff_16 voff_16 voff_17 {r_voff}
rvoff_17 voff_17 voff_18 {r_voff}
rvoff_18 voff_18 voff_19 {r_voff}
rvoff_19 voff_19 voff_20 {r_voff}
rvoff_20 voff_20 voff_21 {r_voff}
rvoff_21 voff_21 voff_22 {r_voff}
rvoff_22 voff_22 voff_23 {r_voff}
rvoff_23 voff_23 voff_24 {r_voff}
rvoff_24 voff_24 voff_25 {r_voff}
rvoff_25 voff_25 voff_26 {r_voff}
rvoff_26 voff_26 voff_27 {r_voff}
rvoff_27 voff_27 voff_28 {r_voff}
rvoff_28 voff_28 voff_29 {r_voff}
rvoff_29 voff_29 voff_30 {r_voff}
rvoff_30 voff_30 voff_31 {r_voff}
rvoff_31 voff_31 voff_32 {r_voff}
rvoff_32 voff_32 voff_33 {r_voff}
rvoff_33 voff_33 voff_34 {r_voff}
rvoff_34 voff_34 voff_35 {r_voff}
rvoff_35 voff_35 voff_36 {r_voff}
rvoff_36 voff_36 voff_37 {r_voff}
rvoff_37 voff_37 voff_38 {r_voff}
rvoff_38 voff_38 voff_39 {r_voff}
rvoff_39 voff_39 voff_40 {r_voff}
rvoff_40 voff_40 voff_41 {r_voff}
rvoff_41 voff_41 voff_42 {r_voff}
rvoff_42 voff_42 voff_43 {r_voff}
rvoff_43 voff_43 voff_44 {r_voff}
rvoff_44 voff_44 voff_45 {r_voff}
rvoff_45 voff_45 voff_46 {r_voff}
rvoff_46 voff_46 voff_47 {r_voff}
rvoff_47 voff_47 voff_48 {r_voff}
rvoff_48 voff_48 voff_49 {r_voff}
rvoff_49 voff_49 voff_50 {r_voff}
rvoff_50 voff_50 voff_51 {r_voff}
rvoff_51 voff_51 voff_52 {r_voff}
rvoff_52 voff_52 voff_53 {r_voff}
rvoff_53 voff_53 voff_54 {r_voff}
rvoff_54 voff_54 voff_55 {r_voff}
rvoff_55 voff_55 voff_56 {r_voff}
rvoff_56 voff_56 voff_57 {r_voff}
rvoff_57 voff_57 voff_58 {r_voff}
rvoff_58 voff_58 voff_59 {r_voff}
rvoff_59 voff_59 voff_60 {r_voff}
rvoff_60 voff_60 voff_61 {r_voff}
rvoff_61 voff_61 voff_62 {r_voff}
rvoff_62 voff_62 voff_63 {r_voff}
rvoff_63 voff_63 voff_64 {r_voff}
rvoff_64 voff_64 voff_65 {r_voff}
rvoff_65 voff_65 voff {r_voff/2}
rvb_diff_0 vb_diff vb_diff_1 {r_vb_diff/2}
rvb_diff_1 vb_diff_1 vb_diff_2 {r_vb_diff}
rvb_diff_2 vb_diff_2 vb_diff_3 {r_vb_diff}
rvb_diff_3 vb_diff_3 vb_diff_4 {r_vb_diff}
rvb_diff_4 vb_diff_4 vb_diff_5 {r_vb_diff}
rvb_diff_5 vb_diff_5 vb_diff_6 {r_vb_diff}
rvb_diff_6 vb_diff_6 vb_diff_7 {r_vb_diff}
rvb_diff_7 vb_diff_7 vb_diff_8 {r_vb_diff}
rvb_diff_8 vb_diff_8 vb_diff_9 {r_vb_diff}
rvb_diff_9 vb_diff_9 vb_diff_10 {r_vb_diff}
rvb_diff_10 vb_diff_10 vb_diff_11 {r_vb_diff}
rvb_diff_11 vb_diff_11 vb_diff_12 {r_vb_diff}
rvb_diff_12 vb_diff_12 vb_diff_13 {r_vb_diff}
rvb_diff_13 vb_diff_13 vb_diff_14 {r_vb_diff}
rvb_diff_14 vb_diff_14 vb_diff_15 {r_vb_diff}
rvb_diff_15 vb_diff_15 vb_diff_16 {r_vb_diff}
rvb_diff_16 vb_diff_16 vb_diff_17 {r_vb_diff}
rvb_diff_17 vb_diff_17 vb_diff_18 {r_vb_diff}
rvb_diff_18 vb_diff_18 vb_diff_19 {r_vb_diff}
rvb_diff_19 vb_diff_19 vb_diff_20 {r_vb_diff}
rvb_diff_20 vb_diff_20 vb_diff_21 {r_vb_diff}
rvb_diff_21 vb_diff_21 vb_diff_22 {r_vb_diff}
rvb_diff_22 vb_diff_22 vb_diff_23 {r_vb_diff}
rvb_diff_23 vb_diff_23 vb_diff_24 {r_vb_diff}
rvb_diff_24 vb_diff_24 vb_diff_25 {r_vb_diff}
rvb_diff_25 vb_diff_25 vb_diff_26 {r_vb_diff}
rvb_diff_26 vb_diff_26 vb_diff_27 {r_vb_diff}
rvb_diff_27 vb_diff_27 vb_diff_28 {r_vb_diff}
rvb_diff_28 vb_diff_28 vb_diff_29 {r_vb_diff}
rvb_diff_29 vb_diff_29 vb_diff_30 {r_vb_diff}
rvb_diff_30 vb_diff_30 vb_diff_31 {r_vb_diff}
rvb_diff_31 vb_diff_31 vb_diff_32 {r_vb_diff}
rvb_diff_32 vb_diff_32 vb_diff_33 {r_vb_diff}
rvb_diff_33 vb_diff_33 vb_diff_34 {r_vb_diff}
rvb_diff_34 vb_diff_34 vb_diff_35 {r_vb_diff}
rvb_diff_35 vb_diff_35 vb_diff_36 {r_vb_diff}
rvb_diff_36 vb_diff_36 vb_diff_37 {r_vb_diff}
rvb_diff_37 vb_diff_37 vb_diff_38 {r_vb_diff}
rvb_diff_38 vb_diff_38 vb_diff_39 {r_vb_diff}
rvb_diff_39 vb_diff_39 vb_diff_40 {r_vb_diff}
rvb_diff_40 vb_diff_40 vb_diff_41 {r_vb_diff}
rvb_diff_41 vb_diff_41 vb_diff_42 {r_vb_diff}
rvb_diff_42 vb_diff_42 vb_diff_43 {r_vb_diff}
rvb_diff_43 vb_diff_43 vb_diff_44 {r_vb_diff}
rvb_diff_44 vb_diff_44 vb_diff_45 {r_vb_diff}
rvb_diff_45 vb_diff_45 vb_diff_46 {r_vb_diff}
rvb_diff_46 vb_diff_46 vb_diff_47 {r_vb_diff}
rvb_diff_47 vb_diff_47 vb_diff_48 {r_vb_diff}
rvb_diff_48 vb_diff_48 vb_diff_49 {r_vb_diff}
rvb_diff_49 vb_diff_49 vb_diff_50 {r_vb_diff}
rvb_diff_50 vb_diff_50 vb_diff_51 {r_vb_diff}
rvb_diff_51 vb_diff_51 vb_diff_52 {r_vb_diff}
rvb_diff_52 vb_diff_52 vb_diff_53 {r_vb_diff}
rvb_diff_53 vb_diff_53 vb_diff_54 {r_vb_diff}
rvb_diff_54 vb_diff_54 vb_diff_55 {r_vb_diff}
rvb_diff_55 vb_diff_55 vb_diff_56 {r_vb_diff}
rvb_diff_56 vb_diff_56 vb_diff_57 {r_vb_diff}
rvb_diff_57 vb_diff_57 vb_diff_58 {r_vb_diff}
rvb_diff_58 vb_diff_58 vb_diff_59 {r_vb_diff}
rvb_diff_59 vb_diff_59 vb_diff_60 {r_vb_diff}
rvb_diff_60 vb_diff_60 vb_diff_61 {r_vb_diff}
rvb_diff_61 vb_diff_61 vb_diff_62 {r_vb_diff}
rvb_diff_62 vb_diff_62 vb_diff_63 {r_vb_diff}
rvb_diff_63 vb_diff_63 vb_diff_64 {r_vb_diff}
rvb_diff_64 vb_diff_64 vb_diff_65 {r_vb_diff}
rvb_diff_65 vb_diff_65 vb_diff {r_vb_diff/2}
rvb_cmp_0 vb_cmp vb_cmp_1 {r_vb_cmp/2}
rvb_cmp_1 vb_cmp_1 vb_cmp_2 {r_vb_cmp}
rvb_cmp_2 vb_cmp_2 vb_cmp_3 {r_vb_cmp}
rvb_cmp_3 vb_cmp_3 vb_cmp_4 {r_vb_cmp}
rvb_cmp_4 vb_cmp_4 vb_cmp_5 {r_vb_cmp}
rvb_cmp_5 vb_cmp_5 vb_cmp_6 {r_vb_cmp}
rvb_cmp_6 vb_cmp_6 vb_cmp_7 {r_vb_cmp}
rvb_cmp_7 vb_cmp_7 vb_cmp_8 {r_vb_cmp}
rvb_cmp_8 vb_cmp_8 vb_cmp_9 {r_vb_cmp}
rvb_cmp_9 vb_cmp_9 vb_cmp_10 {r_vb_cmp}
rvb_cmp_10 vb_cmp_10 vb_cmp_11 {r_vb_cmp}
rvb_cmp_11 vb_cmp_11 vb_cmp_12 {r_vb_cmp}
rvb_cmp_12 vb_cmp_12 vb_cmp_13 {r_vb_cmp}
rvb_cmp_13 vb_cmp_13 vb_cmp_14 {r_vb_cmp}
rvb_cmp_14 vb_cmp_14 vb_cmp_15 {r_vb_cmp}
rvb_cmp_15 vb_cmp_15 vb_cmp_16 {r_vb_cmp}
rvb_cmp_16 vb_cmp_16 vb_cmp_17 {r_vb_cmp}
rvb_cmp_17 vb_cmp_17 vb_cmp_18 {r_vb_cmp}
rvb_cmp_18 vb_cmp_18 vb_cmp_19 {r_vb_cmp}
rvb_cmp_19 vb_cmp_19 vb_cmp_20 {r_vb_cmp}
rvb_cmp_20 vb_cmp_20 vb_cmp_21 {r_vb_cmp}
rvb_cmp_21 vb_cmp_21 vb_cmp_22 {r_vb_cmp}
rvb_cmp_22 vb_cmp_22 vb_cmp_23 {r_vb_cmp}
rvb_cmp_23 vb_cmp_23 vb_cmp_24 {r_vb_cmp}
rvb_cmp_24 vb_cmp_24 vb_cmp_25 {r_vb_cmp}
rvb_cmp_25 vb_cmp_25 vb_cmp_26 {r_vb_cmp}
rvb_cmp_26 vb_cmp_26 vb_cmp_27 {r_vb_cmp}
rvb_cmp_27 vb_cmp_27 vb_cmp_28 {r_vb_cmp}
rvb_cmp_28 vb_cmp_28 vb_cmp_29 {r_vb_cmp}
rvb_cmp_29 vb_cmp_29 vb_cmp_30 {r_vb_cmp}
rvb_cmp_30 vb_cmp_30 vb_cmp_31 {r_vb_cmp}
rvb_cmp_31 vb_cmp_31 vb_cmp_32 {r_vb_cmp}
rvb_cmp_32 vb_cmp_32 vb_cmp_33 {r_vb_cmp}
rvb_cmp_33 vb_cmp_33 vb_cmp_34 {r_vb_cmp}
rvb_cmp_34 vb_cmp_34 vb_cmp_35 {r_vb_cmp}
rvb_cmp_35 vb_cmp_35 vb_cmp_36 {r_vb_cmp}
rvb_cmp_36 vb_cmp_36 vb_cmp_37 {r_vb_cmp}
rvb_cmp_37 vb_cmp_37 vb_cmp_38 {r_vb_cmp}
rvb_cmp_38 vb_cmp_38 vb_cmp_39 {r_vb_cmp}
rvb_cmp_39 vb_cmp_39 vb_cmp_40 {r_vb_cmp}
rvb_cmp_40 vb_cmp_40 vb_cmp_41 {r_vb_cmp}
rvb_cmp_41 vb_cmp_41 vb_cmp_42 {r_vb_cmp}
rvb_cmp_42 vb_cmp_42 vb_cmp_43 {r_vb_cmp}
rvb_cmp_43 vb_cmp_43 vb_cmp_44 {r_vb_cmp}
rvb_cmp_44 vb_cmp_44 vb_cmp_45 {r_vb_cmp}
rvb_cmp_45 vb_cmp_45 vb_cmp_46 {r_vb_cmp}
rvb_cmp_46 vb_cmp_46 vb_cmp_47 {r_vb_cmp}
rvb_cmp_47 vb_cmp_47 vb_cmp_48 {r_vb_cmp}
rvb_cmp_48 vb_cmp_48 vb_cmp_49 {r_vb_cmp}
rvb_cmp_49 vb_cmp_49 vb_cmp_50 {r_vb_cmp}
rvb_cmp_50 vb_cmp_50 vb_cmp_51 {r_vb_cmp}
rvb_cmp_51 vb_cmp_51 vb_cmp_52 {r_vb_cmp}
rvb_cmp_52 vb_cmp_52 vb_cmp_53 {r_vb_cmp}
rvb_cmp_53 vb_cmp_53 vb_cmp_54 {r_vb_cmp}
rvb_cmp_54 vb_cmp_54 vb_cmp_55 {r_vb_cmp}
rvb_cmp_55 vb_cmp_55 vb_cmp_56 {r_vb_cmp}
rvb_cmp_56 vb_cmp_56 vb_cmp_57 {r_vb_cmp}
rvb_cmp_57 vb_cmp_57 vb_cmp_58 {r_vb_cmp}
rvb_cmp_58 vb_cmp_58 vb_cmp_59 {r_vb_cmp}
rvb_cmp_59 vb_cmp_59 vb_cmp_60 {r_vb_cmp}
rvb_cmp_60 vb_cmp_60 vb_cmp_61 {r_vb_cmp}
rvb_cmp_61 vb_cmp_61 vb_cmp_62 {r_vb_cmp}
rvb_cmp_62 vb_cmp_62 vb_cmp_63 {r_vb_cmp}
rvb_cmp_63 vb_cmp_63 vb_cmp_64 {r_vb_cmp}
rvb_cmp_64 vb_cmp_64 vb_cmp_65 {r_vb_cmp}
rvb_cmp_65 vb_cmp_65 vb_cmp {r_vb_cmp/2}
rvb_refr_0 vb_refr vb_refr_1 {r_vb_refr/2}
rvb_refr_1 vb_refr_1 vb_refr_2 {r_vb_refr}
rvb_refr_2 vb_refr_2 vb_refr_3 {r_vb_refr}
rvb_refr_3 vb_refr_3 vb_refr_4 {r_vb_refr}
rvb_refr_4 vb_refr_4 vb_refr_5 {r_vb_refr}
rvb_refr_5 vb_refr_5 vb_refr_6 {r_vb_refr}
rvb_refr_6 vb_refr_6 vb_refr_7 {r_vb_refr}
rvb_refr_7 vb_refr_7 vb_refr_8 {r_vb_refr}
rvb_refr_8 vb_refr_8 vb_refr_9 {r_vb_refr}
rvb_refr_9 vb_refr_9 vb_refr_10 {r_vb_refr}
rvb_refr_10 vb_refr_10 vb_refr_11 {r_vb_refr}
rvb_refr_11 vb_refr_11 vb_refr_12 {r_vb_refr}
rvb_refr_12 vb_refr_12 vb_refr_13 {r_vb_refr}
rvb_refr_13 vb_refr_13 vb_refr_14 {r_vb_refr}
rvb_refr_14 vb_refr_14 vb_refr_15 {r_vb_refr}
rvb_refr_15 vb_refr_15 vb_refr_16 {r_vb_refr}
rvb_refr_16 vb_refr_16 vb_refr_17 {r_vb_refr}
rvb_refr_17 vb_refr_17 vb_refr_18 {r_vb_refr}
rvb_refr_18 vb_refr_18 vb_refr_19 {r_vb_refr}
rvb_refr_19 vb_refr_19 vb_refr_20 {r_vb_refr}
rvb_refr_20 vb_refr_20 vb_refr_21 {r_vb_refr}
rvb_refr_21 vb_refr_21 vb_refr_22 {r_vb_refr}
rvb_refr_22 vb_refr_22 vb_refr_23 {r_vb_refr}
rvb_refr_23 vb_refr_23 vb_refr_24 {r_vb_refr}
rvb_refr_24 vb_refr_24 vb_refr_25 {r_vb_refr}
rvb_refr_25 vb_refr_25 vb_refr_26 {r_vb_refr}
rvb_refr_26 vb_refr_26 vb_refr_27 {r_vb_refr}
rvb_refr_27 vb_refr_27 vb_refr_28 {r_vb_refr}
rvb_refr_28 vb_refr_28 vb_refr_29 {r_vb_refr}
rvb_refr_29 vb_refr_29 vb_refr_30 {r_vb_refr}
rvb_refr_30 vb_refr_30 vb_refr_31 {r_vb_refr}
rvb_refr_31 vb_refr_31 vb_refr_32 {r_vb_refr}
rvb_refr_32 vb_refr_32 vb_refr_33 {r_vb_refr}
rvb_refr_33 vb_refr_33 vb_refr_34 {r_vb_refr}
rvb_refr_34 vb_refr_34 vb_refr_35 {r_vb_refr}
rvb_refr_35 vb_refr_35 vb_refr_36 {r_vb_refr}
rvb_refr_36 vb_refr_36 vb_refr_37 {r_vb_refr}
rvb_refr_37 vb_refr_37 vb_refr_38 {r_vb_refr}
rvb_refr_38 vb_refr_38 vb_refr_39 {r_vb_refr}
rvb_refr_39 vb_refr_39 vb_refr_40 {r_vb_refr}
rvb_refr_40 vb_refr_40 vb_refr_41 {r_vb_refr}
rvb_refr_41 vb_refr_41 vb_refr_42 {r_vb_refr}
rvb_refr_42 vb_refr_42 vb_refr_43 {r_vb_refr}
rvb_refr_43 vb_refr_43 vb_refr_44 {r_vb_refr}
rvb_refr_44 vb_refr_44 vb_refr_45 {r_vb_refr}
rvb_refr_45 vb_refr_45 vb_refr_46 {r_vb_refr}
rvb_refr_46 vb_refr_46 vb_refr_47 {r_vb_refr}
rvb_refr_47 vb_refr_47 vb_refr_48 {r_vb_refr}
rvb_refr_48 vb_refr_48 vb_refr_49 {r_vb_refr}
rvb_refr_49 vb_refr_49 vb_refr_50 {r_vb_refr}
rvb_refr_50 vb_refr_50 vb_refr_51 {r_vb_refr}
rvb_refr_51 vb_refr_51 vb_refr_52 {r_vb_refr}
rvb_refr_52 vb_refr_52 vb_refr_53 {r_vb_refr}
rvb_refr_53 vb_refr_53 vb_refr_54 {r_vb_refr}
rvb_refr_54 vb_refr_54 vb_refr_55 {r_vb_refr}
rvb_refr_55 vb_refr_55 vb_refr_56 {r_vb_refr}
rvb_refr_56 vb_refr_56 vb_refr_57 {r_vb_refr}
rvb_refr_57 vb_refr_57 vb_refr_58 {r_vb_refr}
rvb_refr_58 vb_refr_58 vb_refr_59 {r_vb_refr}
rvb_refr_59 vb_refr_59 vb_refr_60 {r_vb_refr}
rvb_refr_60 vb_refr_60 vb_refr_61 {r_vb_refr}
rvb_refr_61 vb_refr_61 vb_refr_62 {r_vb_refr}
rvb_refr_62 vb_refr_62 vb_refr_63 {r_vb_refr}
rvb_refr_63 vb_refr_63 vb_refr_64 {r_vb_refr}
rvb_refr_64 vb_refr_64 vb_refr_65 {r_vb_refr}
rvb_refr_65 vb_refr_65 vb_refr {r_vb_refr/2}
rvdd_0 vdd vdd_1 {r_vdd/2}
rvdd_1 vdd_1 vdd_2 {r_vdd}
rvdd_2 vdd_2 vdd_3 {r_vdd}
rvdd_3 vdd_3 vdd_4 {r_vdd}
rvdd_4 vdd_4 vdd_5 {r_vdd}
rvdd_5 vdd_5 vdd_6 {r_vdd}
rvdd_6 vdd_6 vdd_7 {r_vdd}
rvdd_7 vdd_7 vdd_8 {r_vdd}
rvdd_8 vdd_8 vdd_9 {r_vdd}
rvdd_9 vdd_9 vdd_10 {r_vdd}
rvdd_10 vdd_10 vdd_11 {r_vdd}
rvdd_11 vdd_11 vdd_12 {r_vdd}
rvdd_12 vdd_12 vdd_13 {r_vdd}
rvdd_13 vdd_13 vdd_14 {r_vdd}
rvdd_14 vdd_14 vdd_15 {r_vdd}
rvdd_15 vdd_15 vdd_16 {r_vdd}
rvdd_16 vdd_16 vdd_17 {r_vdd}
rvdd_17 vdd_17 vdd_18 {r_vdd}
rvdd_18 vdd_18 vdd_19 {r_vdd}
rvdd_19 vdd_19 vdd_20 {r_vdd}
rvdd_20 vdd_20 vdd_21 {r_vdd}
rvdd_21 vdd_21 vdd_22 {r_vdd}
rvdd_22 vdd_22 vdd_23 {r_vdd}
rvdd_23 vdd_23 vdd_24 {r_vdd}
rvdd_24 vdd_24 vdd_25 {r_vdd}
rvdd_25 vdd_25 vdd_26 {r_vdd}
rvdd_26 vdd_26 vdd_27 {r_vdd}
rvdd_27 vdd_27 vdd_28 {r_vdd}
rvdd_28 vdd_28 vdd_29 {r_vdd}
rvdd_29 vdd_29 vdd_30 {r_vdd}
rvdd_30 vdd_30 vdd_31 {r_vdd}
rvdd_31 vdd_31 vdd_32 {r_vdd}
rvdd_32 vdd_32 vdd_33 {r_vdd}
rvdd_33 vdd_33 vdd_34 {r_vdd}
rvdd_34 vdd_34 vdd_35 {r_vdd}
rvdd_35 vdd_35 vdd_36 {r_vdd}
rvdd_36 vdd_36 vdd_37 {r_vdd}
rvdd_37 vdd_37 vdd_38 {r_vdd}
rvdd_38 vdd_38 vdd_39 {r_vdd}
rvdd_39 vdd_39 vdd_40 {r_vdd}
rvdd_40 vdd_40 vdd_41 {r_vdd}
rvdd_41 vdd_41 vdd_42 {r_vdd}
rvdd_42 vdd_42 vdd_43 {r_vdd}
rvdd_43 vdd_43 vdd_44 {r_vdd}
rvdd_44 vdd_44 vdd_45 {r_vdd}
rvdd_45 vdd_45 vdd_46 {r_vdd}
rvdd_46 vdd_46 vdd_47 {r_vdd}
rvdd_47 vdd_47 vdd_48 {r_vdd}
rvdd_48 vdd_48 vdd_49 {r_vdd}
rvdd_49 vdd_49 vdd_50 {r_vdd}
rvdd_50 vdd_50 vdd_51 {r_vdd}
rvdd_51 vdd_51 vdd_52 {r_vdd}
rvdd_52 vdd_52 vdd_53 {r_vdd}
rvdd_53 vdd_53 vdd_54 {r_vdd}
rvdd_54 vdd_54 vdd_55 {r_vdd}
rvdd_55 vdd_55 vdd_56 {r_vdd}
rvdd_56 vdd_56 vdd_57 {r_vdd}
rvdd_57 vdd_57 vdd_58 {r_vdd}
rvdd_58 vdd_58 vdd_59 {r_vdd}
rvdd_59 vdd_59 vdd_60 {r_vdd}
rvdd_60 vdd_60 vdd_61 {r_vdd}
rvdd_61 vdd_61 vdd_62 {r_vdd}
rvdd_62 vdd_62 vdd_63 {r_vdd}
rvdd_63 vdd_63 vdd_64 {r_vdd}
rvdd_64 vdd_64 vdd_65 {r_vdd}
rvdd_65 vdd_65 vdd {r_vdd/2}
rvss_0 vss vss_1 {r_vss/2}
rvss_1 vss_1 vss_2 {r_vss}
rvss_2 vss_2 vss_3 {r_vss}
rvss_3 vss_3 vss_4 {r_vss}
rvss_4 vss_4 vss_5 {r_vss}
rvss_5 vss_5 vss_6 {r_vss}
rvss_6 vss_6 vss_7 {r_vss}
rvss_7 vss_7 vss_8 {r_vss}
rvss_8 vss_8 vss_9 {r_vss}
rvss_9 vss_9 vss_10 {r_vss}
rvss_10 vss_10 vss_11 {r_vss}
rvss_11 vss_11 vss_12 {r_vss}
rvss_12 vss_12 vss_13 {r_vss}
rvss_13 vss_13 vss_14 {r_vss}
rvss_14 vss_14 vss_15 {r_vss}
rvss_15 vss_15 vss_16 {r_vss}
rvss_16 vss_16 vss_17 {r_vss}
rvss_17 vss_17 vss_18 {r_vss}
rvss_18 vss_18 vss_19 {r_vss}
rvss_19 vss_19 vss_20 {r_vss}
rvss_20 vss_20 vss_21 {r_vss}
rvss_21 vss_21 vss_22 {r_vss}
rvss_22 vss_22 vss_23 {r_vss}
rvss_23 vss_23 vss_24 {r_vss}
rvss_24 vss_24 vss_25 {r_vss}
rvss_25 vss_25 vss_26 {r_vss}
rvss_26 vss_26 vss_27 {r_vss}
rvss_27 vss_27 vss_28 {r_vss}
rvss_28 vss_28 vss_29 {r_vss}
rvss_29 vss_29 vss_30 {r_vss}
rvss_30 vss_30 vss_31 {r_vss}
rvss_31 vss_31 vss_32 {r_vss}
rvss_32 vss_32 vss_33 {r_vss}
rvss_33 vss_33 vss_34 {r_vss}
rvss_34 vss_34 vss_35 {r_vss}
rvss_35 vss_35 vss_36 {r_vss}
rvss_36 vss_36 vss_37 {r_vss}
rvss_37 vss_37 vss_38 {r_vss}
rvss_38 vss_38 vss_39 {r_vss}
rvss_39 vss_39 vss_40 {r_vss}
rvss_40 vss_40 vss_41 {r_vss}
rvss_41 vss_41 vss_42 {r_vss}
rvss_42 vss_42 vss_43 {r_vss}
rvss_43 vss_43 vss_44 {r_vss}
rvss_44 vss_44 vss_45 {r_vss}
rvss_45 vss_45 vss_46 {r_vss}
rvss_46 vss_46 vss_47 {r_vss}
rvss_47 vss_47 vss_48 {r_vss}
rvss_48 vss_48 vss_49 {r_vss}
rvss_49 vss_49 vss_50 {r_vss}
rvss_50 vss_50 vss_51 {r_vss}
rvss_51 vss_51 vss_52 {r_vss}
rvss_52 vss_52 vss_53 {r_vss}
rvss_53 vss_53 vss_54 {r_vss}
rvss_54 vss_54 vss_55 {r_vss}
rvss_55 vss_55 vss_56 {r_vss}
rvss_56 vss_56 vss_57 {r_vss}
rvss_57 vss_57 vss_58 {r_vss}
rvss_58 vss_58 vss_59 {r_vss}
rvss_59 vss_59 vss_60 {r_vss}
rvss_60 vss_60 vss_61 {r_vss}
rvss_61 vss_61 vss_62 {r_vss}
rvss_62 vss_62 vss_63 {r_vss}
rvss_63 vss_63 vss_64 {r_vss}
rvss_64 vss_64 vss_65 {r_vss}
rvss_65 vss_65 vss {r_vss/2}
xburst1 vg_pr_1 vb_pr_1 vadc1_1 vadc2_1 vb_sf_1 vref_1 von_1 voff_1 vb_diff_1 vb_cmp_1 vb_refr_1 vdd_1 vss_1
+ vdd vddd vb_pullup burst_site slot=0 contrast=0.5
xburst2 vg_pr_2 vb_pr_2 vadc1_2 vadc2_2 vb_sf_2 vref_2 von_2 voff_2 vb_diff_2 vb_cmp_2 vb_refr_2 vdd_2 vss_2
+ vdd vddd vb_pullup burst_site slot=1 contrast=-0.5
xburst3 vg_pr_3 vb_pr_3 vadc1_3 vadc2_3 vb_sf_3 vref_3 von_3 voff_3 vb_diff_3 vb_cmp_3 vb_refr_3 vdd_3 vss_3
+ vdd vddd vb_pullup burst_site slot=2 contrast=0.5
xburst4 vg_pr_4 vb_pr_4 vadc1_4 vadc2_4 vb_sf_4 vref_4 von_4 voff_4 vb_diff_4 vb_cmp_4 vb_refr_4 vdd_4 vss_4
+ vdd vddd vb_pullup burst_site slot=3 contrast=-0.5
xburst5 vg_pr_5 vb_pr_5 vadc1_5 vadc2_5 vb_sf_5 vref_5 von_5 voff_5 vb_diff_5 vb_cmp_5 vb_refr_5 vdd_5 vss_5
+ vdd vddd vb_pullup burst_site slot=4 contrast=0.5
xburst6 vg_pr_6 vb_pr_6 vadc1_6 vadc2_6 vb_sf_6 vref_6 von_6 voff_6 vb_diff_6 vb_cmp_6 vb_refr_6 vdd_6 vss_6
+ vdd vddd vb_pullup burst_site slot=5 contrast=-0.5
xburst7 vg_pr_7 vb_pr_7 vadc1_7 vadc2_7 vb_sf_7 vref_7 von_7 voff_7 vb_diff_7 vb_cmp_7 vb_refr_7 vdd_7 vss_7
+ vdd vddd vb_pullup burst_site slot=6 contrast=0.5
xburst8 vg_pr_8 vb_pr_8 vadc1_8 vadc2_8 vb_sf_8 vref_8 von_8 voff_8 vb_diff_8 vb_cmp_8 vb_refr_8 vdd_8 vss_8
+ vdd vddd vb_pullup burst_site slot=7 contrast=-0.5
xburst9 vg_pr_9 vb_pr_9 vadc1_9 vadc2_9 vb_sf_9 vref_9 von_9 voff_9 vb_diff_9 vb_cmp_9 vb_refr_9 vdd_9 vss_9
+ vdd vddd vb_pullup burst_site slot=8 contrast=0.5
xburst10 vg_pr_10 vb_pr_10 vadc1_10 vadc2_10 vb_sf_10 vref_10 von_10 voff_10 vb_diff_10 vb_cmp_10 vb_refr_10 vdd_10 vss_10
+ vdd vddd vb_pullup burst_site slot=9 contrast=-0.5
xburst11 vg_pr_11 vb_pr_11 vadc1_11 vadc2_11 vb_sf_11 vref_11 von_11 voff_11 vb_diff_11 vb_cmp_11 vb_refr_11 vdd_11 vss_11
+ vdd vddd vb_pullup burst_site slot=10 contrast=0.5
xburst12 vg_pr_12 vb_pr_12 vadc1_12 vadc2_12 vb_sf_12 vref_12 von_12 voff_12 vb_diff_12 vb_cmp_12 vb_refr_12 vdd_12 vss_12
+ vdd vddd vb_pullup burst_site slot=11 contrast=-0.5
xburst13 vg_pr_13 vb_pr_13 vadc1_13 vadc2_13 vb_sf_13 vref_13 von_13 voff_13 vb_diff_13 vb_cmp_13 vb_refr_13 vdd_13 vss_13
+ vdd vddd vb_pullup burst_site slot=12 contrast=0.5
xburst14 vg_pr_14 vb_pr_14 vadc1_14 vadc2_14 vb_sf_14 vref_14 von_14 voff_14 vb_diff_14 vb_cmp_14 vb_refr_14 vdd_14 vss_14
+ vdd vddd vb_pullup burst_site slot=13 contrast=-0.5
xburst15 vg_pr_15 vb_pr_15 vadc1_15 vadc2_15 vb_sf_15 vref_15 von_15 voff_15 vb_diff_15 vb_cmp_15 vb_refr_15 vdd_15 vss_15
+ vdd vddd vb_pullup burst_site slot=14 contrast=0.5
xburst16 vg_pr_16 vb_pr_16 vadc1_16 vadc2_16 vb_sf_16 vref_16 von_16 voff_16 vb_diff_16 vb_cmp_16 vb_refr_16 vdd_16 vss_16
+ vdd vddd vb_pullup burst_site slot=15 contrast=-0.5
xburst17 vg_pr_17 vb_pr_17 vadc1_17 vadc2_17 vb_sf_17 vref_17 von_17 voff_17 vb_diff_17 vb_cmp_17 vb_refr_17 vdd_17 vss_17
+ vdd vddd vb_pullup burst_site slot=16 contrast=0.5
xburst18 vg_pr_18 vb_pr_18 vadc1_18 vadc2_18 vb_sf_18 vref_18 von_18 voff_18 vb_diff_18 vb_cmp_18 vb_refr_18 vdd_18 vss_18
+ vdd vddd vb_pullup burst_site slot=17 contrast=-0.5
xburst19 vg_pr_19 vb_pr_19 vadc1_19 vadc2_19 vb_sf_19 vref_19 von_19 voff_19 vb_diff_19 vb_cmp_19 vb_refr_19 vdd_19 vss_19
+ vdd vddd vb_pullup burst_site slot=18 contrast=0.5
xburst20 vg_pr_20 vb_pr_20 vadc1_20 vadc2_20 vb_sf_20 vref_20 von_20 voff_20 vb_diff_20 vb_cmp_20 vb_refr_20 vdd_20 vss_20
+ vdd vddd vb_pullup burst_site slot=19 contrast=-0.5
xburst21 vg_pr_21 vb_pr_21 vadc1_21 vadc2_21 vb_sf_21 vref_21 von_21 voff_21 vb_diff_21 vb_cmp_21 vb_refr_21 vdd_21 vss_21
+ vdd vddd vb_pullup burst_site slot=20 contrast=0.5
xburst22 vg_pr_22 vb_pr_22 vadc1_22 vadc2_22 vb_sf_22 vref_22 von_22 voff_22 vb_diff_22 vb_cmp_22 vb_refr_22 vdd_22 vss_22
+ vdd vddd vb_pullup burst_site slot=21 contrast=-0.5
xburst23 vg_pr_23 vb_pr_23 vadc1_23 vadc2_23 vb_sf_23 vref_23 von_23 voff_23 vb_diff_23 vb_cmp_23 vb_refr_23 vdd_23 vss_23
+ vdd vddd vb_pullup burst_site slot=22 contrast=0.5
xburst24 vg_pr_24 vb_pr_24 vadc1_24 vadc2_24 vb_sf_24 vref_24 von_24 voff_24 vb_diff_24 vb_cmp_24 vb_refr_24 vdd_24 vss_24
+ vdd vddd vb_pullup burst_site slot=23 contrast=-0.5
xburst25 vg_pr_25 vb_pr_25 vadc1_25 vadc2_25 vb_sf_25 vref_25 von_25 voff_25 vb_diff_25 vb_cmp_25 vb_refr_25 vdd_25 vss_25
+ vdd vddd vb_pullup burst_site slot=24 contrast=0.5
xburst26 vg_pr_26 vb_pr_26 vadc1_26 vadc2_26 vb_sf_26 vref_26 von_26 voff_26 vb_diff_26 vb_cmp_26 vb_refr_26 vdd_26 vss_26
+ vdd vddd vb_pullup burst_site slot=25 contrast=-0.5
xburst27 vg_pr_27 vb_pr_27 vadc1_27 vadc2_27 vb_sf_27 vref_27 von_27 voff_27 vb_diff_27 vb_cmp_27 vb_refr_27 vdd_27 vss_27
+ vdd vddd vb_pullup burst_site slot=26 contrast=0.5
xburst28 vg_pr_28 vb_pr_28 vadc1_28 vadc2_28 vb_sf_28 vref_28 von_28 voff_28 vb_diff_28 vb_cmp_28 vb_refr_28 vdd_28 vss_28
+ vdd vddd vb_pullup burst_site slot=27 contrast=-0.5
xburst29 vg_pr_29 vb_pr_29 vadc1_29 vadc2_29 vb_sf_29 vref_29 von_29 voff_29 vb_diff_29 vb_cmp_29 vb_refr_29 vdd_29 vss_29
+ vdd vddd vb_pullup burst_site slot=28 contrast=0.5
xburst30 vg_pr_30 vb_pr_30 vadc1_30 vadc2_30 vb_sf_30 vref_30 von_30 voff_30 vb_diff_30 vb_cmp_30 vb_refr_30 vdd_30 vss_30
+ vdd vddd vb_pullup burst_site slot=29 contrast=-0.5
xburst31 vg_pr_31 vb_pr_31 vadc1_31 vadc2_31 vb_sf_31 vref_31 von_31 voff_31 vb_diff_31 vb_cmp_31 vb_refr_31 vdd_31 vss_31
+ vdd vddd vb_pullup burst_site slot=30 contrast=0.5
xburst32 vg_pr_32 vb_pr_32 vadc1_32 vadc2_32 vb_sf_32 vref_32 von_32 voff_32 vb_diff_32 vb_cmp_32 vb_refr_32 vdd_32 vss_32
+ vdd vddd vb_pullup burst_site slot=31 contrast=-0.5
xburst34 vg_pr_34 vb_pr_34 vadc1_34 vadc2_34 vb_sf_34 vref_34 von_34 voff_34 vb_diff_34 vb_cmp_34 vb_refr_34 vdd_34 vss_34
+ vdd vddd vb_pullup burst_site slot=32 contrast=-0.5
xburst35 vg_pr_35 vb_pr_35 vadc1_35 vadc2_35 vb_sf_35 vref_35 von_35 voff_35 vb_diff_35 vb_cmp_35 vb_refr_35 vdd_35 vss_35
+ vdd vddd vb_pullup burst_site slot=33 contrast=0.5
xburst36 vg_pr_36 vb_pr_36 vadc1_36 vadc2_36 vb_sf_36 vref_36 von_36 voff_36 vb_diff_36 vb_cmp_36 vb_refr_36 vdd_36 vss_36
+ vdd vddd vb_pullup burst_site slot=34 contrast=-0.5
xburst37 vg_pr_37 vb_pr_37 vadc1_37 vadc2_37 vb_sf_37 vref_37 von_37 voff_37 vb_diff_37 vb_cmp_37 vb_refr_37 vdd_37 vss_37
+ vdd vddd vb_pullup burst_site slot=35 contrast=0.5
xburst38 vg_pr_38 vb_pr_38 vadc1_38 vadc2_38 vb_sf_38 vref_38 von_38 voff_38 vb_diff_38 vb_cmp_38 vb_refr_38 vdd_38 vss_38
+ vdd vddd vb_pullup burst_site slot=36 contrast=-0.5
xburst39 vg_pr_39 vb_pr_39 vadc1_39 vadc2_39 vb_sf_39 vref_39 von_39 voff_39 vb_diff_39 vb_cmp_39 vb_refr_39 vdd_39 vss_39
+ vdd vddd vb_pullup burst_site slot=37 contrast=0.5
xburst40 vg_pr_40 vb_pr_40 vadc1_40 vadc2_40 vb_sf_40 vref_40 von_40 voff_40 vb_diff_40 vb_cmp_40 vb_refr_40 vdd_40 vss_40
+ vdd vddd vb_pullup burst_site slot=38 contrast=-0.5
xburst41 vg_pr_41 vb_pr_41 vadc1_41 vadc2_41 vb_sf_41 vref_41 von_41 voff_41 vb_diff_41 vb_cmp_41 vb_refr_41 vdd_41 vss_41
+ vdd vddd vb_pullup burst_site slot=39 contrast=0.5
xburst42 vg_pr_42 vb_pr_42 vadc1_42 vadc2_42 vb_sf_42 vref_42 von_42 voff_42 vb_diff_42 vb_cmp_42 vb_refr_42 vdd_42 vss_42
+ vdd vddd vb_pullup burst_site slot=40 contrast=-0.5
xburst43 vg_pr_43 vb_pr_43 vadc1_43 vadc2_43 vb_sf_43 vref_43 von_43 voff_43 vb_diff_43 vb_cmp_43 vb_refr_43 vdd_43 vss_43
+ vdd vddd vb_pullup burst_site slot=41 contrast=0.5
xburst44 vg_pr_44 vb_pr_44 vadc1_44 vadc2_44 vb_sf_44 vref_44 von_44 voff_44 vb_diff_44 vb_cmp_44 vb_refr_44 vdd_44 vss_44
+ vdd vddd vb_pullup burst_site slot=42 contrast=-0.5
xburst45 vg_pr_45 vb_pr_45 vadc1_45 vadc2_45 vb_sf_45 vref_45 von_45 voff_45 vb_diff_45 vb_cmp_45 vb_refr_45 vdd_45 vss_45
+ vdd vddd vb_pullup burst_site slot=43 contrast=0.5
xburst46 vg_pr_46 vb_pr_46 vadc1_46 vadc2_46 vb_sf_46 vref_46 von_46 voff_46 vb_diff_46 vb_cmp_46 vb_refr_46 vdd_46 vss_46
+ vdd vddd vb_pullup burst_site slot=44 contrast=-0.5
xburst47 vg_pr_47 vb_pr_47 vadc1_47 vadc2_47 vb_sf_47 vref_47 von_47 voff_47 vb_diff_47 vb_cmp_47 vb_refr_47 vdd_47 vss_47
+ vdd vddd vb_pullup burst_site slot=45 contrast=0.5
xburst48 vg_pr_48 vb_pr_48 vadc1_48 vadc2_48 vb_sf_48 vref_48 von_48 voff_48 vb_diff_48 vb_cmp_48 vb_refr_48 vdd_48 vss_48
+ vdd vddd vb_pullup burst_site slot=46 contrast=-0.5
xburst49 vg_pr_49 vb_pr_49 vadc1_49 vadc2_49 vb_sf_49 vref_49 von_49 voff_49 vb_diff_49 vb_cmp_49 vb_refr_49 vdd_49 vss_49
+ vdd vddd vb_pullup burst_site slot=47 contrast=0.5
xburst50 vg_pr_50 vb_pr_50 vadc1_50 vadc2_50 vb_sf_50 vref_50 von_50 voff_50 vb_diff_50 vb_cmp_50 vb_refr_50 vdd_50 vss_50
+ vdd vddd vb_pullup burst_site slot=48 contrast=-0.5
xburst51 vg_pr_51 vb_pr_51 vadc1_51 vadc2_51 vb_sf_51 vref_51 von_51 voff_51 vb_diff_51 vb_cmp_51 vb_refr_51 vdd_51 vss_51
+ vdd vddd vb_pullup burst_site slot=49 contrast=0.5
xburst52 vg_pr_52 vb_pr_52 vadc1_52 vadc2_52 vb_sf_52 vref_52 von_52 voff_52 vb_diff_52 vb_cmp_52 vb_refr_52 vdd_52 vss_52
+ vdd vddd vb_pullup burst_site slot=50 contrast=-0.5
xburst53 vg_pr_53 vb_pr_53 vadc1_53 vadc2_53 vb_sf_53 vref_53 von_53 voff_53 vb_diff_53 vb_cmp_53 vb_refr_53 vdd_53 vss_53
+ vdd vddd vb_pullup burst_site slot=51 contrast=0.5
xburst54 vg_pr_54 vb_pr_54 vadc1_54 vadc2_54 vb_sf_54 vref_54 von_54 voff_54 vb_diff_54 vb_cmp_54 vb_refr_54 vdd_54 vss_54
+ vdd vddd vb_pullup burst_site slot=52 contrast=-0.5
xburst55 vg_pr_55 vb_pr_55 vadc1_55 vadc2_55 vb_sf_55 vref_55 von_55 voff_55 vb_diff_55 vb_cmp_55 vb_refr_55 vdd_55 vss_55
+ vdd vddd vb_pullup burst_site slot=53 contrast=0.5
xburst56 vg_pr_56 vb_pr_56 vadc1_56 vadc2_56 vb_sf_56 vref_56 von_56 voff_56 vb_diff_56 vb_cmp_56 vb_refr_56 vdd_56 vss_56
+ vdd vddd vb_pullup burst_site slot=54 contrast=-0.5
xburst57 vg_pr_57 vb_pr_57 vadc1_57 vadc2_57 vb_sf_57 vref_57 von_57 voff_57 vb_diff_57 vb_cmp_57 vb_refr_57 vdd_57 vss_57
+ vdd vddd vb_pullup burst_site slot=55 contrast=0.5
xburst58 vg_pr_58 vb_pr_58 vadc1_58 vadc2_58 vb_sf_58 vref_58 von_58 voff_58 vb_diff_58 vb_cmp_58 vb_refr_58 vdd_58 vss_58
+ vdd vddd vb_pullup burst_site slot=56 contrast=-0.5
xburst59 vg_pr_59 vb_pr_59 vadc1_59 vadc2_59 vb_sf_59 vref_59 von_59 voff_59 vb_diff_59 vb_cmp_59 vb_refr_59 vdd_59 vss_59
+ vdd vddd vb_pullup burst_site slot=57 contrast=0.5
xburst60 vg_pr_60 vb_pr_60 vadc1_60 vadc2_60 vb_sf_60 vref_60 von_60 voff_60 vb_diff_60 vb_cmp_60 vb_refr_60 vdd_60 vss_60
+ vdd vddd vb_pullup burst_site slot=58 contrast=-0.5
xburst61 vg_pr_61 vb_pr_61 vadc1_61 vadc2_61 vb_sf_61 vref_61 von_61 voff_61 vb_diff_61 vb_cmp_61 vb_refr_61 vdd_61 vss_61
+ vdd vddd vb_pullup burst_site slot=59 contrast=0.5
xburst62 vg_pr_62 vb_pr_62 vadc1_62 vadc2_62 vb_sf_62 vref_62 von_62 voff_62 vb_diff_62 vb_cmp_62 vb_refr_62 vdd_62 vss_62
+ vdd vddd vb_pullup burst_site slot=60 contrast=-0.5
xburst63 vg_pr_63 vb_pr_63 vadc1_63 vadc2_63 vb_sf_63 vref_63 von_63 voff_63 vb_diff_63 vb_cmp_63 vb_refr_63 vdd_63 vss_63
+ vdd vddd vb_pullup burst_site slot=61 contrast=0.5
xburst64 vg_pr_64 vb_pr_64 vadc1_64 vadc2_64 vb_sf_64 vref_64 von_64 voff_64 vb_diff_64 vb_cmp_64 vb_refr_64 vdd_64 vss_64
+ vdd vddd vb_pullup burst_site slot=62 contrast=-0.5
xburst65 vg_pr_65 vb_pr_65 vadc1_65 vadc2_65 vb_sf_65 vref_65 von_65 voff_65 vb_diff_65 vb_cmp_65 vb_refr_65 vdd_65 vss_65
+ vdd vddd vb_pullup burst_site slot=63 contrast=0.5
