.subckt comparator vc out b0 b1 b2 b3 b4 b5 b6 vdd vss params: nn=17 np=19

* TRIM UNIT WIDTHS
* 16 nm per main N finger and 12.8 nm per main P finger, rounded to the 10 nm grid on which the
* kit's PCells still contact a finger under 0.3 um.
.param wn={floor(1.6*nn+0.5)*10n}
.param wp={floor(1.28*np+0.5)*10n}

* THRESHOLD INVERTER
xmn out vc vss vss sg13_lv_nmos w={nn*0.15u} l=0.5u ng={nn} $ 0.15/0.5 um unit fingers: about 36 fingers fit 22 to 24 fF on vc and set k in steps of about 3 mV; 0.5 um gives twice the ss_cold current per gate area of 1 um
xmp out vc vdd vdd sg13_lv_pmos w={np*0.15u} l=0.5u ng={np} $ same unit finger as the NMOS, so k is a plain finger ratio; |Vtp| barely moves between 0.5 and 1 um

* REPLICA
xrn rep rep vss vss sg13_lv_nmos w={32*wn} l=8u ng=32 $ 32 N trim units: built from the trim devices so an N unit and a P unit carry equal current at rep in every corner
xrp rep rep vdd vdd sg13_lv_pmos w={32*wp} l=5u ng=32 $ 32 P trim units; 32 rather than fewer keeps rep fast against the trim gate load

* TRIM UNITS
xtn0 tn0 rep vss vss sg13_lv_nmos w={1*wn} l=8u ng=1 $ LSB unit wn by 8 um: width follows nn so the trim step tracks the main NMOS; the long channel lowers Vt and holds the ss_cold trim gain within 1.7x of ff_hot; 1.3 um2 or more holds the current sigma at 3.5 % or less
xtn1 tn1 rep vss vss sg13_lv_nmos w={2*wn} l=8u ng=2 $ 2 LSB units
xtn2 tn2 rep vss vss sg13_lv_nmos w={4*wn} l=8u ng=4 $ 4 LSB units
xtn3 tn3 rep vss vss sg13_lv_nmos w={8*wn} l=8u ng=8 $ 8 LSB units
xtn4 tn4 rep vss vss sg13_lv_nmos w={16*wn} l=8u ng=16 $ 16 LSB units
xtn5 tn5 rep vss vss sg13_lv_nmos w={32*wn} l=8u ng=32 $ 32 LSB units
xtn6 tn6 rep vss vss sg13_lv_nmos w={64*wn} l=8u ng=64 $ 64 LSB units
xtp0 tp0 rep vdd vdd sg13_lv_pmos w={1*wp} l=5u ng=1 $ LSB unit wp by 5 um: balances the N unit at rep, width follows np; 0.15 um or wider per finger for np >= 12
xtp1 tp1 rep vdd vdd sg13_lv_pmos w={2*wp} l=5u ng=2 $ 2 LSB units
xtp2 tp2 rep vdd vdd sg13_lv_pmos w={4*wp} l=5u ng=4 $ 4 LSB units
xtp3 tp3 rep vdd vdd sg13_lv_pmos w={8*wp} l=5u ng=8 $ 8 LSB units
xtp4 tp4 rep vdd vdd sg13_lv_pmos w={16*wp} l=5u ng=16 $ 16 LSB units
xtp5 tp5 rep vdd vdd sg13_lv_pmos w={32*wp} l=5u ng=32 $ 32 LSB units
xtp6 tp6 rep vdd vdd sg13_lv_pmos w={64*wp} l=5u ng=64 $ 64 LSB units

* TRIM SWITCHES
* The logic's trim bits drive the switch gates directly. Each switch joins its unit group to the
* group's sum node and works in triode (bit 6 drops 17 mV at 9.7 uA at ss_cold, code 64). A sum
* node carries the drain wiring of every group whose switch is on, which its cascode keeps off out.
xsn0 sum_n b0 tn0 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch, on when the bit is high
xsn1 sum_n b1 tn1 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch
xsn2 sum_n b2 tn2 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch
xsn3 sum_n b3 tn3 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch
xsn4 sum_n b4 tn4 vss sg13_lv_nmos w=0.3u l=0.13u $ width doubles from bit 4 on, so the drop of the large groups stays small against the unit's headroom
xsn5 sum_n b5 tn5 vss sg13_lv_nmos w=0.6u l=0.13u $ twice bit 4
xsn6 sum_n b6 tn6 vss sg13_lv_nmos w=1.2u l=0.13u $ twice bit 5; a minimum switch here dropped 0.22 V at ff_hot and made code 63 to 64 non-monotonic
xsp0 sum_p b0 tp0 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum switch, on when the bit is low
xsp1 sum_p b1 tp1 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum switch
xsp2 sum_p b2 tp2 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum switch
xsp3 sum_p b3 tp3 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum switch
xsp4 sum_p b4 tp4 vdd sg13_lv_pmos w=0.3u l=0.13u $ width doubles from bit 4 on, as on the N side
xsp5 sum_p b5 tp5 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice bit 4
xsp6 sum_p b6 tp6 vdd sg13_lv_pmos w=1.2u l=0.13u $ twice bit 5

* TRIM CASCODES
* One cascode a polarity joins the sum node to out. Saturated, it hides the sum node's wiring and
* the switches from out, which the slice must slew at ss_cold. At ff_hot xcp runs in triode
* (Vds 0.09 V at code 64) and out sees the P sum node again, where the slice is fast anyway.
xcn out casc_n sum_n vss sg13_lv_nmos w=2u l=0.13u $ Vds 0.29 V against 0.12 V of saturation at ss_cold, code 64 (9.7 uA); 2 um keeps sum_n at 0.21 V at code 127, where the N units need 0.15 V
xcp out casc_p sum_p vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ Vds 0.34 V against 0.11 V at ss_cold, code 64; 6 um holds sum_p at 0.91 V at code 0 (127 P units), 0.17 V under VDD for the units, which sets the trim range upwards

* CASCODE BIAS
* casc_n sits a diode drop above rep and casc_p a diode drop above vss, so both follow the
* slice's own trip point and the threshold voltages over the corners. Each branch draws
* about 0.5 uA at ss_cold and 2.3 uA at ff_hot.
xbn_source casc_n rep vdd vdd sg13_lv_pmos w=0.15u l=1u $ narrow and long: a small current mirrored off rep, 0.47 uA at ss_cold
xbn_shift casc_n casc_n rep vss sg13_lv_nmos w=0.5u l=0.5u $ 0.46 V above rep at ss_cold (casc_n 0.87 V, sum_n 0.25 V at code 64); its 0.47 uA into rep lifts rep by 4 mV
xbp_source casc_p rep vdd vdd sg13_lv_pmos w=0.15u l=1u $ same as xbn_source
xbp_diode casc_p casc_p vss vss sg13_lv_nmos w=8u l=1u ng=4 $ wide and long for a low Vgs: casc_p 0.30 V at ss_cold, 0.23 V at tt, 0.16 V at ff_hot

* OUTPUT CLAMP
* A diode-connected copy of the trigger's input ratio on out. It rests near the trigger's
* threshold, so it carries almost no current where the slice trips, and it limits the swing of
* out, so out starts each crossing close to the threshold.
xkp out out vdd vdd sg13_lv_pmos w=0.35u l=0.13u $ P to N as in the trigger's input stack (1.75/1.5 um in series pairs); 5.6 uS at ss_cold against 236 uS of the main pair, so the slice keeps a gain near 18 there
xkn out out vss vss sg13_lv_nmos w=0.3u l=0.13u $ 7.4 uS at ss_cold; 115 uS at ff_hot, where the gain falls to about 3

.ends comparator
