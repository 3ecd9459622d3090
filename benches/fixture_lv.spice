* Bench fixture of the 1.2 V driver on sg13_lv

* LEVELS
.param vocm_margin=0.54  ; vocm range ends, from each rail
.param tail_level=0.77  ; stage-1 tail node at rest in the driver at tt
.param stage2_peak=0.25  ; stage-2 bench output, V peak a side
.param static_sweep=0.6  ; model bench DC sweep, +- V between the sources

* BEHAVIOURAL MODEL
* Stage 2 and the compensation, held while the model bench fits the rest.
.param model_gm2=3.67m model_g2=166u  ; stage 2 a side at its sizing, 24 drivers at 360 uA, gm/ID 10.2, gds/ID 0.46 /V with the load
.param model_cc=1.5p model_rz=1.6k  ; Miller capacitor and zero resistor as drawn
.param model_c2=50f  ; each output, beside the 2 pF load
.param model_hd3_share=0.35  ; static HD3 fitted at this share of the swing, 0.40 V peak at tt

* STAGE-2 BENCH O1 SERVO
* A function with its constants written in: the same servo built from .param
* values moved the 1.2 V bench's HD2 floor and output CM in their last digits.
.func o1_servo(error) {0.5 + 0.3*tanh(error)}  ; o1 within 0.2 to 0.8 V

* KIT ELEMENT NAMES
* ngspice hands a .option value to the control language as a variable. The
* headroom bench probes each device through the element that the kit places
* inside it, and that element's name differs between the variants.
.option nmos_element=nsg13_lv_nmos pmos_element=nsg13_lv_pmos

* REFERENCE
* The chip's 10 uA reference, a PMOS mirror with the diode and the output on
* supplies of their own so that a bench can count either current.
.subckt reference_mirror out diode_supply out_supply vss
xmdio gate gate diode_supply diode_supply sg13_lv_pmos w=4.8u l=1.04u ng=1 m=2 as=1.63p ad=1.63p ps=10.28u pd=10.28u   ; two PMOS units at 5 uA
iset gate vss 10u
xmout out gate out_supply out_supply sg13_lv_pmos w=4.8u l=1.04u ng=1 m=2 as=1.63p ad=1.63p ps=10.28u pd=10.28u
.ends reference_mirror

* STAGE-1 TAIL REPLICA
.subckt tail_replica tail vbp vdd
xtail tail vbp vdd vdd sg13_lv_pmos w=4.8u l=1.04u ng=1 m=45 as=1.63p ad=1.63p ps=10.28u pd=10.28u   ; the tail of cells/stage1.spice
.ends tail_replica
