*------------------------------------------------------------------------------
* dac6.sp  6-bit binary trim current DAC
*------------------------------------------------------------------------------
.subckt dac6 node d0 d1 d2 d3 d4 d5 iref vdd vddd vss

* bit level shifters
xls0       d0        on0     off0     vdd vddd vss ls_up
xls1       d1        on1     off1     vdd vddd vss ls_up
xls2       d2        on2     off2     vdd vddd vss ls_up
xls3       d3        on3     off3     vdd vddd vss ls_up
xls4       d4        on4     off4     vdd vddd vss ls_up
xls5       d5        on5     off5     vdd vddd vss ls_up

* Every unit is two L = 10u devices in series, equivalent to L = 20u and
* inside the model's length range. 0.86 uA gives Vgs 1.2 V at tt and a
* unit sigma of 0.77 % (two draws of 7 mV um / sqrt(10 um2) at gm/I 3.9 /V).
* The lower device stays near 0.1 V, so the pair is saturated from 0.4 V up.

* reference, 8 units
xref0a      iref      iref    rmid0     vss  sg13_hv_nmos  w=1u   l=10u $ Vgs about 1.1 V, pin well below 1.5 V
xref0b      rmid0     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xref1a      iref      iref    rmid1     vss  sg13_hv_nmos  w=1u   l=10u
xref1b      rmid1     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xref2a      iref      iref    rmid2     vss  sg13_hv_nmos  w=1u   l=10u
xref2b      rmid2     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xref3a      iref      iref    rmid3     vss  sg13_hv_nmos  w=1u   l=10u
xref3b      rmid3     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xref4a      iref      iref    rmid4     vss  sg13_hv_nmos  w=1u   l=10u
xref4b      rmid4     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xref5a      iref      iref    rmid5     vss  sg13_hv_nmos  w=1u   l=10u
xref5b      rmid5     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xref6a      iref      iref    rmid6     vss  sg13_hv_nmos  w=1u   l=10u
xref6b      rmid6     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xref7a      iref      iref    rmid7     vss  sg13_hv_nmos  w=1u   l=10u
xref7b      rmid7     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* bit 0, 1 unit
xsw0_0      node      on0     dr0_0     vss  sg13_hv_nmos  w=1u   l=0.45u $ about 2 kohm at Vgs 2.3 V, under 2 mV drop
xut0_0      dr0_0     iref    mid0_0    vss  sg13_hv_nmos  w=1u   l=10u
xub0_0      mid0_0    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* bit 1, 2 units
xsw1_0      node      on1     dr1_0     vss  sg13_hv_nmos  w=1u   l=0.45u
xut1_0      dr1_0     iref    mid1_0    vss  sg13_hv_nmos  w=1u   l=10u
xub1_0      mid1_0    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw1_1      node      on1     dr1_1     vss  sg13_hv_nmos  w=1u   l=0.45u
xut1_1      dr1_1     iref    mid1_1    vss  sg13_hv_nmos  w=1u   l=10u
xub1_1      mid1_1    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* bit 2, 4 units
xsw2_0      node      on2     dr2_0     vss  sg13_hv_nmos  w=1u   l=0.45u
xut2_0      dr2_0     iref    mid2_0    vss  sg13_hv_nmos  w=1u   l=10u
xub2_0      mid2_0    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw2_1      node      on2     dr2_1     vss  sg13_hv_nmos  w=1u   l=0.45u
xut2_1      dr2_1     iref    mid2_1    vss  sg13_hv_nmos  w=1u   l=10u
xub2_1      mid2_1    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw2_2      node      on2     dr2_2     vss  sg13_hv_nmos  w=1u   l=0.45u
xut2_2      dr2_2     iref    mid2_2    vss  sg13_hv_nmos  w=1u   l=10u
xub2_2      mid2_2    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw2_3      node      on2     dr2_3     vss  sg13_hv_nmos  w=1u   l=0.45u
xut2_3      dr2_3     iref    mid2_3    vss  sg13_hv_nmos  w=1u   l=10u
xub2_3      mid2_3    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* bit 3, 8 units
xsw3_0      node      on3     dr3_0     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_0      dr3_0     iref    mid3_0    vss  sg13_hv_nmos  w=1u   l=10u
xub3_0      mid3_0    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw3_1      node      on3     dr3_1     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_1      dr3_1     iref    mid3_1    vss  sg13_hv_nmos  w=1u   l=10u
xub3_1      mid3_1    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw3_2      node      on3     dr3_2     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_2      dr3_2     iref    mid3_2    vss  sg13_hv_nmos  w=1u   l=10u
xub3_2      mid3_2    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw3_3      node      on3     dr3_3     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_3      dr3_3     iref    mid3_3    vss  sg13_hv_nmos  w=1u   l=10u
xub3_3      mid3_3    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw3_4      node      on3     dr3_4     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_4      dr3_4     iref    mid3_4    vss  sg13_hv_nmos  w=1u   l=10u
xub3_4      mid3_4    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw3_5      node      on3     dr3_5     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_5      dr3_5     iref    mid3_5    vss  sg13_hv_nmos  w=1u   l=10u
xub3_5      mid3_5    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw3_6      node      on3     dr3_6     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_6      dr3_6     iref    mid3_6    vss  sg13_hv_nmos  w=1u   l=10u
xub3_6      mid3_6    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw3_7      node      on3     dr3_7     vss  sg13_hv_nmos  w=1u   l=0.45u
xut3_7      dr3_7     iref    mid3_7    vss  sg13_hv_nmos  w=1u   l=10u
xub3_7      mid3_7    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* bit 4, 16 units
xsw4_0      node      on4     dr4_0     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_0      dr4_0     iref    mid4_0    vss  sg13_hv_nmos  w=1u   l=10u
xub4_0      mid4_0    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_1      node      on4     dr4_1     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_1      dr4_1     iref    mid4_1    vss  sg13_hv_nmos  w=1u   l=10u
xub4_1      mid4_1    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_2      node      on4     dr4_2     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_2      dr4_2     iref    mid4_2    vss  sg13_hv_nmos  w=1u   l=10u
xub4_2      mid4_2    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_3      node      on4     dr4_3     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_3      dr4_3     iref    mid4_3    vss  sg13_hv_nmos  w=1u   l=10u
xub4_3      mid4_3    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_4      node      on4     dr4_4     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_4      dr4_4     iref    mid4_4    vss  sg13_hv_nmos  w=1u   l=10u
xub4_4      mid4_4    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_5      node      on4     dr4_5     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_5      dr4_5     iref    mid4_5    vss  sg13_hv_nmos  w=1u   l=10u
xub4_5      mid4_5    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_6      node      on4     dr4_6     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_6      dr4_6     iref    mid4_6    vss  sg13_hv_nmos  w=1u   l=10u
xub4_6      mid4_6    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_7      node      on4     dr4_7     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_7      dr4_7     iref    mid4_7    vss  sg13_hv_nmos  w=1u   l=10u
xub4_7      mid4_7    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_8      node      on4     dr4_8     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_8      dr4_8     iref    mid4_8    vss  sg13_hv_nmos  w=1u   l=10u
xub4_8      mid4_8    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_9      node      on4     dr4_9     vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_9      dr4_9     iref    mid4_9    vss  sg13_hv_nmos  w=1u   l=10u
xub4_9      mid4_9    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_10     node      on4     dr4_10    vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_10     dr4_10    iref    mid4_10   vss  sg13_hv_nmos  w=1u   l=10u
xub4_10     mid4_10   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_11     node      on4     dr4_11    vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_11     dr4_11    iref    mid4_11   vss  sg13_hv_nmos  w=1u   l=10u
xub4_11     mid4_11   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_12     node      on4     dr4_12    vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_12     dr4_12    iref    mid4_12   vss  sg13_hv_nmos  w=1u   l=10u
xub4_12     mid4_12   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_13     node      on4     dr4_13    vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_13     dr4_13    iref    mid4_13   vss  sg13_hv_nmos  w=1u   l=10u
xub4_13     mid4_13   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_14     node      on4     dr4_14    vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_14     dr4_14    iref    mid4_14   vss  sg13_hv_nmos  w=1u   l=10u
xub4_14     mid4_14   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw4_15     node      on4     dr4_15    vss  sg13_hv_nmos  w=1u   l=0.45u
xut4_15     dr4_15    iref    mid4_15   vss  sg13_hv_nmos  w=1u   l=10u
xub4_15     mid4_15   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* bit 5, 32 units
xsw5_0      node      on5     dr5_0     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_0      dr5_0     iref    mid5_0    vss  sg13_hv_nmos  w=1u   l=10u
xub5_0      mid5_0    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_1      node      on5     dr5_1     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_1      dr5_1     iref    mid5_1    vss  sg13_hv_nmos  w=1u   l=10u
xub5_1      mid5_1    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_2      node      on5     dr5_2     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_2      dr5_2     iref    mid5_2    vss  sg13_hv_nmos  w=1u   l=10u
xub5_2      mid5_2    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_3      node      on5     dr5_3     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_3      dr5_3     iref    mid5_3    vss  sg13_hv_nmos  w=1u   l=10u
xub5_3      mid5_3    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_4      node      on5     dr5_4     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_4      dr5_4     iref    mid5_4    vss  sg13_hv_nmos  w=1u   l=10u
xub5_4      mid5_4    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_5      node      on5     dr5_5     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_5      dr5_5     iref    mid5_5    vss  sg13_hv_nmos  w=1u   l=10u
xub5_5      mid5_5    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_6      node      on5     dr5_6     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_6      dr5_6     iref    mid5_6    vss  sg13_hv_nmos  w=1u   l=10u
xub5_6      mid5_6    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_7      node      on5     dr5_7     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_7      dr5_7     iref    mid5_7    vss  sg13_hv_nmos  w=1u   l=10u
xub5_7      mid5_7    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_8      node      on5     dr5_8     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_8      dr5_8     iref    mid5_8    vss  sg13_hv_nmos  w=1u   l=10u
xub5_8      mid5_8    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_9      node      on5     dr5_9     vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_9      dr5_9     iref    mid5_9    vss  sg13_hv_nmos  w=1u   l=10u
xub5_9      mid5_9    iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_10     node      on5     dr5_10    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_10     dr5_10    iref    mid5_10   vss  sg13_hv_nmos  w=1u   l=10u
xub5_10     mid5_10   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_11     node      on5     dr5_11    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_11     dr5_11    iref    mid5_11   vss  sg13_hv_nmos  w=1u   l=10u
xub5_11     mid5_11   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_12     node      on5     dr5_12    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_12     dr5_12    iref    mid5_12   vss  sg13_hv_nmos  w=1u   l=10u
xub5_12     mid5_12   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_13     node      on5     dr5_13    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_13     dr5_13    iref    mid5_13   vss  sg13_hv_nmos  w=1u   l=10u
xub5_13     mid5_13   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_14     node      on5     dr5_14    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_14     dr5_14    iref    mid5_14   vss  sg13_hv_nmos  w=1u   l=10u
xub5_14     mid5_14   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_15     node      on5     dr5_15    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_15     dr5_15    iref    mid5_15   vss  sg13_hv_nmos  w=1u   l=10u
xub5_15     mid5_15   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_16     node      on5     dr5_16    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_16     dr5_16    iref    mid5_16   vss  sg13_hv_nmos  w=1u   l=10u
xub5_16     mid5_16   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_17     node      on5     dr5_17    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_17     dr5_17    iref    mid5_17   vss  sg13_hv_nmos  w=1u   l=10u
xub5_17     mid5_17   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_18     node      on5     dr5_18    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_18     dr5_18    iref    mid5_18   vss  sg13_hv_nmos  w=1u   l=10u
xub5_18     mid5_18   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_19     node      on5     dr5_19    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_19     dr5_19    iref    mid5_19   vss  sg13_hv_nmos  w=1u   l=10u
xub5_19     mid5_19   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_20     node      on5     dr5_20    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_20     dr5_20    iref    mid5_20   vss  sg13_hv_nmos  w=1u   l=10u
xub5_20     mid5_20   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_21     node      on5     dr5_21    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_21     dr5_21    iref    mid5_21   vss  sg13_hv_nmos  w=1u   l=10u
xub5_21     mid5_21   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_22     node      on5     dr5_22    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_22     dr5_22    iref    mid5_22   vss  sg13_hv_nmos  w=1u   l=10u
xub5_22     mid5_22   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_23     node      on5     dr5_23    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_23     dr5_23    iref    mid5_23   vss  sg13_hv_nmos  w=1u   l=10u
xub5_23     mid5_23   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_24     node      on5     dr5_24    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_24     dr5_24    iref    mid5_24   vss  sg13_hv_nmos  w=1u   l=10u
xub5_24     mid5_24   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_25     node      on5     dr5_25    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_25     dr5_25    iref    mid5_25   vss  sg13_hv_nmos  w=1u   l=10u
xub5_25     mid5_25   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_26     node      on5     dr5_26    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_26     dr5_26    iref    mid5_26   vss  sg13_hv_nmos  w=1u   l=10u
xub5_26     mid5_26   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_27     node      on5     dr5_27    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_27     dr5_27    iref    mid5_27   vss  sg13_hv_nmos  w=1u   l=10u
xub5_27     mid5_27   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_28     node      on5     dr5_28    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_28     dr5_28    iref    mid5_28   vss  sg13_hv_nmos  w=1u   l=10u
xub5_28     mid5_28   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_29     node      on5     dr5_29    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_29     dr5_29    iref    mid5_29   vss  sg13_hv_nmos  w=1u   l=10u
xub5_29     mid5_29   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_30     node      on5     dr5_30    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_30     dr5_30    iref    mid5_30   vss  sg13_hv_nmos  w=1u   l=10u
xub5_30     mid5_30   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xsw5_31     node      on5     dr5_31    vss  sg13_hv_nmos  w=1u   l=0.45u
xut5_31     dr5_31    iref    mid5_31   vss  sg13_hv_nmos  w=1u   l=10u
xub5_31     mid5_31   iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* pedestal sinks, 5 units mirrored up by 8
xpt0        pdrain    iref    pmid0     vss  sg13_hv_nmos  w=1u   l=10u
xpb0        pmid0     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xpt1        pdrain    iref    pmid1     vss  sg13_hv_nmos  w=1u   l=10u
xpb1        pmid1     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xpt2        pdrain    iref    pmid2     vss  sg13_hv_nmos  w=1u   l=10u
xpb2        pmid2     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xpt3        pdrain    iref    pmid3     vss  sg13_hv_nmos  w=1u   l=10u
xpb3        pmid3     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xpt4        pdrain    iref    pmid4     vss  sg13_hv_nmos  w=1u   l=10u
xpb4        pmid4     iref    vss       vss  sg13_hv_nmos  w=1u   l=10u

* pedestal cascode
* The pedestal drain would otherwise follow VDD, and 0.35 %/V of unit output
* conductance is 16 nA of pedestal across 3.0 to 3.6 V.
xcasn       pcas      vcas    pdrain    vss  sg13_hv_nmos  w=4u   l=4u $ 4.3 uA, long for gm ro near 100

* cascode bias
xbias0a     pbias     iref    bmid      vss  sg13_hv_nmos  w=1u   l=10u $ one unit from the reference, no start-up state
xbias0b     bmid      iref    vss       vss  sg13_hv_nmos  w=1u   l=10u
xbiasp      pbias     pbias   vdd       vdd  sg13_hv_pmos  w=1u   l=4u
xbiasq      vcas      pbias   vdd       vdd  sg13_hv_pmos  w=1u   l=4u
xrepc       vcas      vcas    xbias     vss  sg13_hv_nmos  w=0.5u l=4u $ xcasn at lower density, so pdrain sits below xbias
xrepa       xbias     xbias   xmid      vss  sg13_hv_nmos  w=1u   l=10u $ unit Vgs, about 1.1 V
xrepb       xmid      xbias   vss       vss  sg13_hv_nmos  w=1u   l=10u

* pedestal mirror, 1 to 8, self-biased cascode
* The resistor drop (about 0.45 V) sets the drain-source voltage of the
* mirror units, and every cascode shares one gate, so the sources match.
xpin0       psin0     ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u $ 4.3 uA, Vov about 0.45 V
xpinc0      ptop      pcas    psin0     vdd  sg13_hv_pmos  w=12u  l=1.5u
xrcas       ptop      pcas    vss                rhigh         w=0.5e-6 l=38.5e-6 b=0 $ 105 k
xpout0      psout0    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc0     node      pcas    psout0    vdd  sg13_hv_pmos  w=12u  l=1.5u
xpout1      psout1    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc1     node      pcas    psout1    vdd  sg13_hv_pmos  w=12u  l=1.5u
xpout2      psout2    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc2     node      pcas    psout2    vdd  sg13_hv_pmos  w=12u  l=1.5u
xpout3      psout3    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc3     node      pcas    psout3    vdd  sg13_hv_pmos  w=12u  l=1.5u
xpout4      psout4    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc4     node      pcas    psout4    vdd  sg13_hv_pmos  w=12u  l=1.5u
xpout5      psout5    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc5     node      pcas    psout5    vdd  sg13_hv_pmos  w=12u  l=1.5u
xpout6      psout6    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc6     node      pcas    psout6    vdd  sg13_hv_pmos  w=12u  l=1.5u
xpout7      psout7    ptop    vdd       vdd  sg13_hv_pmos  w=4u   l=3u
xpoutc7     node      pcas    psout7    vdd  sg13_hv_pmos  w=12u  l=1.5u
.ends dac6
