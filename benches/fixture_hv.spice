* Bench fixture of the 3.3 V driver on sg13_hv

* LEVELS
.param vocm_margin=1.0  ; vocm range ends, from each rail
.param tail_level=1.2  ; stage-1 tail node at rest in the driver at tt (1.207 V)
.param stage2_peak=1.0  ; stage-2 bench output, V peak a side, for the 4 Vppd row
.param static_sweep=1.5  ; model bench DC sweep, +- V between the sources (flat beyond 1.0 V at tt)

* BEHAVIOURAL MODEL
* Stage 2 and the compensation, held while the model bench fits the rest.
* gm2 and g2 are the operating point at tt (404 uA a side, gds of the driver
* 119.6 uS and of the load 4.9 uS).
.param model_gm2=6.64m model_g2=125u  ; stage 2 a side at tt, 52 drivers at gm/ID 16.4, their gds and the load's
.param model_cc=1.3p model_rz=2.4k  ; Miller capacitor and zero resistor as drawn
.param model_c2=50f  ; each output, beside the 2 pF load, as lv
.param model_hd3_share=0.125  ; static HD3 fitted at this share of the swing, 0.40 V peak at tt as lv

* STAGE-2 BENCH O1 SERVO
* A function with its constants written in: the same servo built from .param
* values moved the 1.2 V bench's HD2 floor and output CM in their last digits.
.func o1_servo(error) {0.8 + 0.4*tanh(error)}  ; o1 within 0.4 to 1.2 V, about the 0.68 V of tt

* KIT ELEMENT NAMES
* ngspice hands a .option value to the control language as a variable. The
* headroom bench probes each device through the element that the kit places
* inside it, and that element's name differs between the variants.
.option nmos_element=nsg13_hv_nmos pmos_element=nsg13_hv_pmos

* REFERENCE
* The chip's 10 uA reference, a PMOS mirror with the diode and the output on
* supplies of their own so that a bench can count either current. The hv
* units at 5 uA give a |Vgs| of 0.77 to 0.99 V over the corners (0.89 V at tt).
.subckt reference_mirror out diode_supply out_supply vss
xmdio gate gate diode_supply diode_supply sg13_hv_pmos w=5u l=1u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; two hv PMOS units at 5 uA
iset gate vss 10u
xmout out gate out_supply out_supply sg13_hv_pmos w=5u l=1u ng=1 m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends reference_mirror

* STAGE-1 TAIL REPLICA
.subckt tail_replica tail vbp vdd
xtail tail vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1 m=45 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; the tail of cells/hv/stage1.spice
.ends tail_replica
