* ----------------------------------------------------------------------------
* sc_core.spice    OTA, sampling capacitors and switches
* ----------------------------------------------------------------------------

.subckt sc_core COLIN OUT VCM VREF_OUT AZ AZ_B REF REF_B FB FB_B COL CX CX_B G2 G2_B
+ CCX CCX_B VBN VBN_C VBP VCP VCN VDD VDDPIX VSS

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
xota     VCM INN OUT VBN VBN_C VBP VCP VCN CMP VDD VSS  ota2s

* ----------------------------------------------------------------------------
* Cin and Cf, 4 x 125 fF units each
* ----------------------------------------------------------------------------
* Top plates face INN; the bottom plates, with their substrate parasitic,
* sit on the driven nodes. Cf is two fixed units and two switched units.
xcin1    INN COLP    cap_cmim  w=9.08u  l=9.08u  m=1
xcin2    INN COLP    cap_cmim  w=9.08u  l=9.08u  m=1
xcin3    INN COLP    cap_cmim  w=9.08u  l=9.08u  m=1
xcin4    INN COLP    cap_cmim  w=9.08u  l=9.08u  m=1
xcf1     INN CFP     cap_cmim  w=9.08u  l=9.08u  m=1
xcf2     INN CFP     cap_cmim  w=9.08u  l=9.08u  m=1
xcf3     INN CFC     cap_cmim  w=9.08u  l=9.08u  m=1
xcf4     INN CFC     cap_cmim  w=9.08u  l=9.08u  m=1

* ----------------------------------------------------------------------------
* Gain select
* ----------------------------------------------------------------------------
* In a 2x row the switched units sit on VREF_OUT for the whole row, so their
* charge is the same at every S_AZ break and they only load INN.
xsg1     CFC CFP      G2_B G2   VDDPIX VSS          hv_tgate
xsg2     CFC VREF_OUT G2   G2_B VDDPIX VSS          hv_tgate

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* S_AZ is the one switch on INN, so it alone is a 1.2 V gate driven from
* its phase driver: the charge that it leaves then follows VDD and not
* VDDPIX, and counts twice in a 2x row. AZ and AZ_B swing 0 to VDD.
xsaz     INN OUT      AZ  AZ_B VDD    VSS           lv_tgate
xsazd    INN          AZ_B AZ  VDD    VSS           lv_tgate_dummy
xsref    CFP VREF_OUT REF REF_B VDDPIX VSS          hv_tgate
xsfb     CFP OUT      FB  FB_B VDDPIX VSS           hv_tgate
xscol    COLIN COLP   COL VSS                       hv_switch

* ----------------------------------------------------------------------------
* Autozero compensation
* ----------------------------------------------------------------------------
* Cx joins Cc during SHS, so the beta = 1 loop crosses lower. The sequencer
* closes it on S_AZ's edge and opens it on S_REF's, one edge after S_AZ,
* when INN is already held.
xscx     CMP CXP      CX  CX_B  VDDPIX VSS          hv_tgate
xcx      CXP OUT      cap_cmim  w=14u    l=14u    m=1
* Cx is shorted while out of the loop, so no node floats at DC
xscxs    CXP OUT      CX_B CX   VDDPIX VSS          hv_tgate

* ----------------------------------------------------------------------------
* Switched part of Cc
* ----------------------------------------------------------------------------
* Half of Cc leaves CMP for the 2x transfer, where beta halves, and is
* shorted while out; the other half is in ota2s. Half is the most that keeps
* 65 deg of 2x transfer margin at fast_cold (67.5 deg on the schematic, 64.2
* deg for 55%), and it gives the shortest 2x settling.
xsccx    CMP CCP      CCX_B CCX VDDPIX VSS          hv_tgate
xccx     CCP OUT      cap_cmim  w=13.05u l=13.05u m=1
xsccxs   CCP OUT      CCX  CCX_B VDDPIX VSS         hv_tgate

.ends sc_core
