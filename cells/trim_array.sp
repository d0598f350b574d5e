* ------------------------------------------------------------------
* trim_array.sp  binary rppd trim, main and replica strings
* ------------------------------------------------------------------
* R(code) = R_base + code x R_lsb. A switch shorts its segment while its
* cb bit is high (code bit 0). R_lsb is one unit, w = 2u l = 1.84u, about
* 273 Ohm at typical with both heads; every segment is a series string of
* that unit, so head resistance keeps the binary ratios. The replica's
* base ends in two units in parallel instead of one: half an LSB shorter.

.subckt trim_array vss rtop rrep cb4 cb3 cb2 cb1 cb0

* ------------------------------------------------------------------
* Main string
* ------------------------------------------------------------------

* base: 15.64 kOhm
xrmb1      rtop       main_b1    vss  rppd  w=2u  l=19.5u  $ base unit, 2.56 kOhm
xrmb2      main_b1    main_b2    vss  rppd  w=2u  l=19.5u  $ base unit
xrmb3      main_b2    main_b3    vss  rppd  w=2u  l=19.5u  $ base unit
xrmb4      main_b3    main_b4    vss  rppd  w=2u  l=19.5u  $ base unit
xrmb5      main_b4    main_b5    vss  rppd  w=2u  l=19.5u  $ base unit
xrmb6      main_b5    main_b6    vss  rppd  w=2u  l=19.5u  $ base unit
xrmh       main_b6    main16     vss  rppd  w=2u  l=1.84u  $ LSB unit

* segments, sixteen down to one LSB units
xrms16_1   main16     main16_1   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_2   main16_1   main16_2   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_3   main16_2   main16_3   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_4   main16_3   main16_4   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_5   main16_4   main16_5   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_6   main16_5   main16_6   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_7   main16_6   main16_7   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_8   main16_7   main16_8   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_9   main16_8   main16_9   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_10  main16_9   main16_10  vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_11  main16_10  main16_11  vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_12  main16_11  main16_12  vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_13  main16_12  main16_13  vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_14  main16_13  main16_14  vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_15  main16_14  main16_15  vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms16_16  main16_15  main8      vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_1    main8      main8_1    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_2    main8_1    main8_2    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_3    main8_2    main8_3    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_4    main8_3    main8_4    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_5    main8_4    main8_5    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_6    main8_5    main8_6    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_7    main8_6    main8_7    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms8_8    main8_7    main4      vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms4_1    main4      main4_1    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms4_2    main4_1    main4_2    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms4_3    main4_2    main4_3    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms4_4    main4_3    main2      vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms2_1    main2      main2_1    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms2_2    main2_1    main1      vss  rppd  w=2u  l=1.84u  $ LSB unit
xrms1_1    main1      vss        vss  rppd  w=2u  l=1.84u  $ LSB unit

* switches at the low end
xsm4     main16   cb4  main8  vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ 20 Ohm at ss, -40 C, 1.08 V
xsm3     main8    cb3  main4  vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ same switch each bit
xsm2     main4    cb2  main2  vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ same switch each bit
xsm1     main2    cb1  main1  vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ same switch each bit
xsm0     main1    cb0  vss    vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ same switch each bit

* ------------------------------------------------------------------
* Replica string
* ------------------------------------------------------------------

* base: main base less half an LSB
xrrb1      rrep       rep_b1     vss  rppd  w=2u  l=19.5u  $ base unit
xrrb2      rep_b1     rep_b2     vss  rppd  w=2u  l=19.5u  $ base unit
xrrb3      rep_b2     rep_b3     vss  rppd  w=2u  l=19.5u  $ base unit
xrrb4      rep_b3     rep_b4     vss  rppd  w=2u  l=19.5u  $ base unit
xrrb5      rep_b4     rep_b5     vss  rppd  w=2u  l=19.5u  $ base unit
xrrb6      rep_b5     rep_b6     vss  rppd  w=2u  l=19.5u  $ base unit
xrrha      rep_b6     rep16      vss  rppd  w=2u  l=1.84u  $ LSB unit, parallel pair
xrrhb      rep_b6     rep16      vss  rppd  w=2u  l=1.84u  $ LSB unit, parallel pair

* segments, sixteen down to one LSB units
xrrs16_1   rep16      rep16_1    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_2   rep16_1    rep16_2    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_3   rep16_2    rep16_3    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_4   rep16_3    rep16_4    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_5   rep16_4    rep16_5    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_6   rep16_5    rep16_6    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_7   rep16_6    rep16_7    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_8   rep16_7    rep16_8    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_9   rep16_8    rep16_9    vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_10  rep16_9    rep16_10   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_11  rep16_10   rep16_11   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_12  rep16_11   rep16_12   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_13  rep16_12   rep16_13   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_14  rep16_13   rep16_14   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_15  rep16_14   rep16_15   vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs16_16  rep16_15   rep8       vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_1    rep8       rep8_1     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_2    rep8_1     rep8_2     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_3    rep8_2     rep8_3     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_4    rep8_3     rep8_4     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_5    rep8_4     rep8_5     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_6    rep8_5     rep8_6     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_7    rep8_6     rep8_7     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs8_8    rep8_7     rep4       vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs4_1    rep4       rep4_1     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs4_2    rep4_1     rep4_2     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs4_3    rep4_2     rep4_3     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs4_4    rep4_3     rep2       vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs2_1    rep2       rep2_1     vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs2_2    rep2_1     rep1       vss  rppd  w=2u  l=1.84u  $ LSB unit
xrrs1_1    rep1       vss        vss  rppd  w=2u  l=1.84u  $ LSB unit

* switches at the low end
xsr4     rep16    cb4  rep8   vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ matches main switch
xsr3     rep8     cb3  rep4   vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ matches main switch
xsr2     rep4     cb2  rep2   vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ matches main switch
xsr1     rep2     cb1  rep1   vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ matches main switch
xsr0     rep1     cb0  vss    vss  sg13_lv_nmos w=40u l=0.13u ng=8  $ matches main switch

.ends trim_array
