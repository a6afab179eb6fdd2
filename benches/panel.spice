* Bench panel, one column of 2T1C pixels (load the tft OSDI model before parsing)

.subckt panel nc dl scan vss pixel_source
+ params: icol=183u mu=30 noise=0 pixnoise=1 vcol=1.8

* TFT card
.param cox_card=1.73e-4 vt_card=0.5 lambda_card=0.02 vs_card=0.04
.model tft_bank tft mu={mu} cox={cox_card} vt={vt_card} lambda={lambda_card} vs={vs_card} noise={noise}
.model tft_pixel tft mu={mu} cox={cox_card} vt={vt_card} lambda={lambda_card} vs={vs_card} noise={pixnoise}

* Power line ladder
R1 nc nc1 300 ; 3 kOhm line in ten sections
C1 nc1 vss 0.6p ; 6 pF line in ten sections
R2 nc1 nc2 300 ; 3 kOhm line in ten sections
C2 nc2 vss 0.6p ; 6 pF line in ten sections
R3 nc2 nc3 300 ; 3 kOhm line in ten sections
C3 nc3 vss 0.6p ; 6 pF line in ten sections
R4 nc3 nc4 300 ; 3 kOhm line in ten sections
C4 nc4 vss 0.6p ; 6 pF line in ten sections
R5 nc4 nc5 300 ; 3 kOhm line in ten sections
C5 nc5 vss 0.6p ; 6 pF line in ten sections
R6 nc5 nc6 300 ; 3 kOhm line in ten sections
C6 nc6 vss 0.6p ; 6 pF line in ten sections
R7 nc6 nc7 300 ; 3 kOhm line in ten sections
C7 nc7 vss 0.6p ; 6 pF line in ten sections
R8 nc7 nc8 300 ; 3 kOhm line in ten sections
C8 nc8 vss 0.6p ; 6 pF line in ten sections
R9 nc8 nc9 300 ; 3 kOhm line in ten sections
C9 nc9 vss 0.6p ; 6 pF line in ten sections
R10 nc9 far 300 ; 3 kOhm line in ten sections
C10 far vss 0.6p ; 6 pF line in ten sections

* Data line ladder
R11 dl dl1 300 ; same line as the power line
C11 dl1 vss 0.6p ; same line as the power line
R12 dl1 dl2 300 ; same line as the power line
C12 dl2 vss 0.6p ; same line as the power line
R13 dl2 dl3 300 ; same line as the power line
C13 dl3 vss 0.6p ; same line as the power line
R14 dl3 dl4 300 ; same line as the power line
C14 dl4 vss 0.6p ; same line as the power line
R15 dl4 dl5 300 ; same line as the power line
C15 dl5 vss 0.6p ; same line as the power line
R16 dl5 dl6 300 ; same line as the power line
C16 dl6 vss 0.6p ; same line as the power line
R17 dl6 dl7 300 ; same line as the power line
C17 dl7 vss 0.6p ; same line as the power line
R18 dl7 dl8 300 ; same line as the power line
C18 dl8 vss 0.6p ; same line as the power line
R19 dl8 dl9 300 ; same line as the power line
C19 dl9 vss 0.6p ; same line as the power line
R20 dl9 dl_far 300 ; same line as the power line
C20 dl_far vss 0.6p ; same line as the power line

* Bank sizing
* Each bank stands for the other pixels on its node as drive TFTs at 1 uA, so all ten share
* one width and run at the addressed pixel's full-scale overdrive. We set each bank's gate
* from the square law at its node voltage, taken from the ladder drops with icol/10 in every
* bank and the addressed pixel ignored, and invert the smooth turn-on exactly.
.param rsection=300
.param ibank={icol/10}
* A black column (icol 0) keeps 1 uA banks biased for 1 pA, so the square law stays finite
.param ibank_set={max(ibank, 1e-12)}
.param wbank={60u*max(ibank, 1u)/1u}
.param beta_bank={mu*1e-4*cox_card*wbank/3u}
.param vnode1={vcol-rsection*ibank*10}
.param vnode2={vcol-rsection*ibank*19}
.param vnode3={vcol-rsection*ibank*27}
.param vnode4={vcol-rsection*ibank*34}
.param vnode5={vcol-rsection*ibank*40}
.param vnode6={vcol-rsection*ibank*45}
.param vnode7={vcol-rsection*ibank*49}
.param vnode8={vcol-rsection*ibank*52}
.param vnode9={vcol-rsection*ibank*54}
.param vnode10={vcol-rsection*ibank*55}
.param veff1={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode1)))}
.param veff2={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode2)))}
.param veff3={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode3)))}
.param veff4={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode4)))}
.param veff5={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode5)))}
.param veff6={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode6)))}
.param veff7={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode7)))}
.param veff8={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode8)))}
.param veff9={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode9)))}
.param veff10={sqrt(2*ibank_set/(beta_bank*(1+lambda_card*vnode10)))}

* Bank gate bias
Vbank1 bank_gate1 vss {vt_card+veff1+vs_card*ln(1-exp(-veff1/vs_card))}
Vbank2 bank_gate2 vss {vt_card+veff2+vs_card*ln(1-exp(-veff2/vs_card))}
Vbank3 bank_gate3 vss {vt_card+veff3+vs_card*ln(1-exp(-veff3/vs_card))}
Vbank4 bank_gate4 vss {vt_card+veff4+vs_card*ln(1-exp(-veff4/vs_card))}
Vbank5 bank_gate5 vss {vt_card+veff5+vs_card*ln(1-exp(-veff5/vs_card))}
Vbank6 bank_gate6 vss {vt_card+veff6+vs_card*ln(1-exp(-veff6/vs_card))}
Vbank7 bank_gate7 vss {vt_card+veff7+vs_card*ln(1-exp(-veff7/vs_card))}
Vbank8 bank_gate8 vss {vt_card+veff8+vs_card*ln(1-exp(-veff8/vs_card))}
Vbank9 bank_gate9 vss {vt_card+veff9+vs_card*ln(1-exp(-veff9/vs_card))}
Vbank10 bank_gate10 vss {vt_card+veff10+vs_card*ln(1-exp(-veff10/vs_card))}

* Other pixels
Nbank1 nc1 bank_gate1 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank2 nc2 bank_gate2 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank3 nc3 bank_gate3 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank4 nc4 bank_gate4 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank5 nc5 bank_gate5 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank6 nc6 bank_gate6 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank7 nc7 bank_gate7 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank8 nc8 bank_gate8 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank9 nc9 bank_gate9 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each
Nbank10 far bank_gate10 vss tft_bank w={wbank} l=3u ; icol/10 of drive TFTs at 1 uA each

* Addressed pixel
Ndrive far gate pixel_source tft_pixel w=60u l=3u ; drive TFT of the panel card
Nscan dl_far scan_gate gate tft_pixel w=40u l=4u ; scan TFT of the panel card
Cst gate pixel_source 0.5p ; storage capacitor of the panel card

* Scan gate driver
* A constant current charges a ramp node between two diode clamps, so each edge is a linear
* ramp from -2 V to 8 V in 200 ns. We clamp with diodes rather than a saturating B source,
* because Newton overshoots a tanh limiter at the operating point and the node goes singular.
* The clamp diodes run at 27 C whatever the corner, because their steep law would otherwise
* move the levels by nearly 0.2 V at -20 C. The clamp sources are offset by their drop.
.param islew=50u cramp=1p
.param clamp_drop={0.1*8.617333e-5*300.15*ln(islew/1e-12)}
.model clamp_diode d is=1e-12 n=0.1
Bslew vss ramp I={islew}*tanh((v(scan,vss)-0.6)/0.05)
Cramp ramp vss {cramp} ; 50 uA slews it 10 V in 200 ns
Dhigh ramp clamp_high clamp_diode temp=27 ; n=0.1 keeps the knee within a few mV
Vhigh clamp_high vss {8-clamp_drop}
Dlow clamp_low ramp clamp_diode temp=27 ; n=0.1 keeps the knee within a few mV
Vlow clamp_low vss {-2+clamp_drop}
Edrive drive vss ramp vss 1
Rdrive drive scan_gate 1k ; source impedance of the panel gate driver
.ends panel
