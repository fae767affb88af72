* Switch phase generator with level shifters from the sequencer supply

.subckt phasegen VDDA VSSA VDDD AZ SH TRK PRE PDANA PD P1 P1B P1D P1DB P2 P2B SA SAB RA RAB SB SBB RB RBB TIE TIEB TB TBB TI TIB TH THB

* Gate library

* Every pull-down is a stack of two and every pull-up is at L = 0.3 um, because narrow
* min-L devices leak about 0.5 nA each at fast_hot whatever their width.
.subckt phasegen_inv A Y VDD VSS wn=0.3u wp=0.3u
* stacked pull-down, a third of the off current
XMN1 Y A STACK VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 STACK A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
* L = 0.3 um, half the off current of min L
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.3u ng=1
.ends phasegen_inv

.subckt phasegen_nor2 A B Y VDD VSS
* stacked pull-downs, low leakage
XMNA1 Y A STACKA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA2 STACKA A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB1 Y B STACKB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB2 STACKB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* series pull-up, wider to keep the rising edge near the inverter's
XMPA STACKP A VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1
XMPB Y B STACKP VDD sg13_lv_pmos w=0.45u l=0.3u ng=1
.ends phasegen_nor2

* Cross-coupled shifter with its input inverter on VDDD
.subckt phasegen_ls VDDA VSSA VDDD IN OUT OUTB
* input inverter on VDDD, stacked and long like the VDDA gates
XMNI1 IN_B IN STACKI VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNI2 STACKI IN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPI IN_B IN VDDD VDDD sg13_lv_pmos w=0.3u l=0.3u ng=1
* stacked pull-downs, low leakage, still far stronger than the pull-ups at VDDD 1.08 V
XMN1A OUTB IN STACK1 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN1B STACK1 IN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN2A OUT IN_B STACK2 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN2B STACK2 IN_B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
* weak long pull-ups, so the shifter flips at VDDA 1.32 V with VDDD 1.08 V
XMP1 OUTB OUT VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1
XMP2 OUT OUTB VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u ng=1
.ends phasegen_ls

* Non-inverting delay, slow on the falling edge of A
.subckt phasegen_delay A Y VDD VSS
* weak long pull-up into 10 fF sets about 0.6 to 1.3 ns
XMP SLOW A VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
* stacked min pull-down, low leakage
XMN1 SLOW A STACK VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN2 STACK A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* 10 fF
XC SLOW VSS cap_cmim w=2.5u l=2.5u
XOUT SLOW Y VDD VSS phasegen_inv
.ends phasegen_delay

* Complementary output pair, X trails XB by one stage on both edges
.subckt phasegen_drive S X XB VDD VSS wn=0.6u wp=0.9u
XPRE S S_B VDD VSS phasegen_inv
XOUT S_B X VDD VSS phasegen_inv wn={wn} wp={wp}
XOUTB S XB VDD VSS phasegen_inv wn={wn} wp={wp}
.ends phasegen_drive

* Level shifters

XLSAZ VDDA VSSA VDDD AZ AZ_LS AZ_LSB phasegen_ls
XLSSH VDDA VSSA VDDD SH SH_LS SH_LSB phasegen_ls
XLSTRK VDDA VSSA VDDD TRK TRK_LS TRK_LSB phasegen_ls
XLSPRE VDDA VSSA VDDD PRE PRE_LS PRE_LSB phasegen_ls
XLSPD VDDA VSSA VDDD PDANA PD_LS PD_LSB phasegen_ls

XAZB AZ_LS AZ_B VDDA VSSA phasegen_inv
XSHI SH_LSB SH_I VDDA VSSA phasegen_inv
XTRKI TRK_LSB TRK_I VDDA VSSA phasegen_inv
XTRKB TRK_LS TRK_B VDDA VSSA phasegen_inv
XPREI PRE_LSB PRE_I VDDA VSSA phasegen_inv
XPDI PD_LSB PD_I VDDA VSSA phasegen_inv

* Phase 1 and phase 2 with non-overlap

* The end of SH is held back by one delay, so the T&H bottom plates open before the phase 2 switches.
XSHDLY SH_I SH_LATE VDDA VSSA phasegen_delay
XSHLB SH_LATE SH_LATE_B VDDA VSSA phasegen_inv

XP1NOR AZ_B P2_LATE P1_ON VDDA VSSA phasegen_nor2
XP1OFF P1_ON P1_OFF VDDA VSSA phasegen_inv
* S_az gates, 17 fF
XP1DRV P1_ON P1 P1B VDDA VSSA phasegen_drive wn=0.6u wp=0.9u
XP1DLY P1 P1_LATE VDDA VSSA phasegen_delay

* PRE closes P1D only once P2 has opened, because a power-down in phase 2 clears SH and
* raises PRE together, and P1D closing first would short VBH and VOCM through the switches.
XPREB PRE_I PRE_B VDDA VSSA phasegen_inv
XPREOK PRE_B P2_LATE PRE_OK VDDA VSSA phasegen_nor2
XP1DNOR P1_LATE PRE_OK P1D_OFF VDDA VSSA phasegen_nor2
XP1DON P1D_OFF P1D_ON VDDA VSSA phasegen_inv
* S_pre, S_bh, S_fr gates, 12 and 19 fF
XP1DDRV P1D_ON P1D P1DB VDDA VSSA phasegen_drive wn=0.6u wp=0.9u
XP1DDLY P1D P1D_LATE VDDA VSSA phasegen_delay

XP2NOR SH_LATE_B P1D_LATE P2_ON VDDA VSSA phasegen_nor2
XP2OFF P2_ON P2_OFF VDDA VSSA phasegen_inv
* S_sh, S_bl, S_fo gates, 16 and 17 fF
XP2DRV P2_ON P2 P2B VDDA VSSA phasegen_drive wn=0.6u wp=0.9u
XP2DLY P2 P2_LATE VDDA VSSA phasegen_delay

* CMFB set A, inserted in phase 1 once TIE is low

XSAREQ P1_OFF TIE SA_REQ VDDA VSSA phasegen_nor2
XSAREQB SA_REQ SA_REQ_B VDDA VSSA phasegen_inv
XSANOR SA_REQ_B RA_LATE SA_ON VDDA VSSA phasegen_nor2
XRANOR SA_REQ SA_LATE RA_ON VDDA VSSA phasegen_nor2
* CMFB switch gates, a few fF
XSADRV SA_ON SA SAB VDDA VSSA phasegen_drive wn=0.3u wp=0.45u
XRADRV RA_ON RA RAB VDDA VSSA phasegen_drive wn=0.3u wp=0.45u
XSADLY SA SA_LATE VDDA VSSA phasegen_delay
XRADLY RA RA_LATE VDDA VSSA phasegen_delay

* CMFB set B, inserted in phase 2

XSBNOR P2_OFF RB_LATE SB_ON VDDA VSSA phasegen_nor2
XRBNOR P2_ON SB_LATE RB_ON VDDA VSSA phasegen_nor2
* CMFB switch gates, a few fF
XSBDRV SB_ON SB SBB VDDA VSSA phasegen_drive wn=0.3u wp=0.45u
XRBDRV RB_ON RB RBB VDDA VSSA phasegen_drive wn=0.3u wp=0.45u
XSBDLY SB SB_LATE VDDA VSSA phasegen_delay
XRBDLY RB RB_LATE VDDA VSSA phasegen_delay

* CMFB tie and bias power-down

* light loads
XTIEDRV PRE_I TIE TIEB VDDA VSSA phasegen_drive wn=0.3u wp=0.45u
XPDDRV PD_I PD PDB VDDA VSSA phasegen_drive wn=0.3u wp=0.45u

* Track and hold

XTRKDLY TRK_I TRK_LATE VDDA VSSA phasegen_delay
XTRKLB TRK_LATE TRK_LATE_B VDDA VSSA phasegen_inv

XTBNOR TRK_B TH_LATE TB_ON VDDA VSSA phasegen_nor2
XTINOR TRK_LATE_B TH_LATE TI_ON VDDA VSSA phasegen_nor2
XTHNOR TRK_I TI_LATE TH_ON VDDA VSSA phasegen_nor2
* T&H bottom and input switches, 7 and 14 fF
XTBDRV TB_ON TB TBB VDDA VSSA phasegen_drive wn=0.6u wp=0.9u
XTIDRV TI_ON TI TIB VDDA VSSA phasegen_drive wn=0.6u wp=0.9u
* hold short, a few fF
XTHDRV TH_ON TH THB VDDA VSSA phasegen_drive wn=0.3u wp=0.45u
XTIDLY TI TI_LATE VDDA VSSA phasegen_delay
XTHDLY TH TH_LATE VDDA VSSA phasegen_delay

.ends phasegen
