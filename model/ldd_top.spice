.subckt ldd_top DINP DINN CLK EN RST_N IMOD3 IMOD2 IMOD1 IMOD0 IREF OUTP OUTN VDD18 VDD33 VSS

* sequencer
xseq CLK EN RST_N bias_en fast_charge mute VDD18 VSS ldd_seq

* analog blocks
* The model is characterised at code 10 and reads no IMOD pin.
* The card ldd_model_card holds the parameters of one corner, written by the characterisation
* of the model and prbs31 benches (model_card.spice in the run folder).
nanalog DINP DINN IREF bias_en fast_charge mute OUTP OUTN VDD18 VDD33 VSS ldd_model_card

* wire loads of the sequencer lines, as in spice/ldd_top.spice
cwire_bias_en bias_en VSS 40f $ 200 um
cwire_fast_charge fast_charge VSS 40f $ 200 um
cwire_mute mute VSS 40f $ 200 um

.ends ldd_top
