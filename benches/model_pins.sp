Carlumo model: transfer of the EN and RANGE inverters
* ---------------------------------------------------------------------------
* model_pins.sp -- pin inverters for the model card
* ---------------------------------------------------------------------------
* Run by carlumo.model in the run folder with oppoint.inc. The chains switch
* within a few millivolts, so they are swept alone at a fine step.

.include header.spice
.include cells.spice
.include oppoint.inc

* EN and RANGE share one swept pin, so that both chains are read in one sweep
Vct_in    ct_vin   0        {vin_op}
Vct_pin   ct_pin   0        0
xct       ct_vin   0  ct_pin  ct_pin  ct_enb  ct_eni  ct_rngb  ct_rngi  ct_vin  ct_hold  ct_holdb  carlumo_ctl

.control
set wr_singlescale
set wr_vecnames
dc vct_pin 0 $&vin_op 0.0002
wrdata blocks_ctl.dat v(ct_eni) v(ct_rngi)
.endc

.end
