.subckt ldd_top DINP DINN CLK EN RST_N IMOD3 IMOD2 IMOD1 IMOD0 IREF OUTP OUTN VDD18 VDD33 VSS

* sequencer
xseq CLK EN RST_N bias_en fast_charge mute VDD18 VSS ldd_seq

* bias
xbias IREF bias_en fast_charge IMOD3 IMOD2 IMOD1 IMOD0 vbn vbc vbn_core vbc_core keep VDD18 VSS ldd_bias

* data path
xinbuf DINP DINN data_p data_n mute vbn vbc keep VDD18 VSS ldd_inbuf
xpredrv data_p data_n gate_p gate_n vbn vbc keep VDD18 VSS ldd_predrv
xgdrv gate_p gate_n g2p g2n vbn vbc keep VDD33 VDD18 VSS ldd_gdrv
xcore gate_p gate_n g2p g2n OUTP OUTN vbn vbn_core vbc_core keep VDD18 VSS ldd_core

* estimated wire loads
* Every net between leaves carries 0.2 fF per um of routed length to VSS, the figure for a
* 0.5 um metal 2 or 3 line over substrate with its fringe. Lengths come from the floorplan and
* stop at the edge of the drawn ldd_core, whose own wiring is in its extracted netlist.
cwire_data_p data_p VSS 10f $ 50 um
cwire_data_n data_n VSS 10f $ 50 um
cwire_gate_p gate_p VSS 30f $ 150 um
cwire_gate_n gate_n VSS 30f $ 150 um
cwire_g2p g2p VSS 20f $ 100 um
cwire_g2n g2n VSS 20f $ 100 um
cwire_outp OUTP VSS 40f $ 100 um, 2 um wide
cwire_outn OUTN VSS 40f $ 100 um, 2 um wide
cwire_vbn vbn VSS 120f $ 600 um
cwire_vbc vbc VSS 120f $ 600 um
cwire_vbn_core vbn_core VSS 120f $ 600 um, beside vbn
cwire_vbc_core vbc_core VSS 120f $ 600 um, beside vbc
cwire_keep keep VSS 80f $ 400 um
cwire_bias_en bias_en VSS 40f $ 200 um
cwire_fast_charge fast_charge VSS 40f $ 200 um
cwire_mute mute VSS 40f $ 200 um

.ends ldd_top
