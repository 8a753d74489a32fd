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
* The logic's trim bits drive the switch gates directly. A switch sits in series with a saturated
* 5 to 8 um unit, so a disturbance on its gate barely moves the unit current, and its gate-drain
* capacitance when on (0.13 fF minimum, 1.0 fF for bit 6 at tt) is under 2 % of the load on out.
xsn0 out b0 tn0 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch, on when the bit is high; up to 8 units leave its drop negligible
xsn1 out b1 tn1 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch
xsn2 out b2 tn2 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch
xsn3 out b3 tn3 vss sg13_lv_nmos w=0.15u l=0.13u $ minimum switch
xsn4 out b4 tn4 vss sg13_lv_nmos w=0.3u l=0.13u $ width doubles from bit 4 on, so the MSB drop stays near 0.1 V at ss_cold and the unit stays saturated
xsn5 out b5 tn5 vss sg13_lv_nmos w=0.6u l=0.13u $ twice bit 4
xsn6 out b6 tn6 vss sg13_lv_nmos w=1.2u l=0.13u $ twice bit 5; a minimum switch here dropped 0.22 V at ff_hot and made code 63 to 64 non-monotonic
xsp0 out b0 tp0 vdd sg13_lv_pmos w=0.15u l=0.13u $ on when the bit is low; with its gate at vss it is saturated at ss_cold and works as a cascode, hiding the P unit drain from out
xsp1 out b1 tp1 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum switch
xsp2 out b2 tp2 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum switch
xsp3 out b3 tp3 vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum switch
xsp4 out b4 tp4 vdd sg13_lv_pmos w=0.3u l=0.13u $ width doubles from bit 4 on, so the P unit keeps 0.35 V or more across it at code 63
xsp5 out b5 tp5 vdd sg13_lv_pmos w=0.6u l=0.13u $ twice bit 4
xsp6 out b6 tp6 vdd sg13_lv_pmos w=1.2u l=0.13u $ twice bit 5

.ends comparator
