saturation_margin at the fast and hot crossing, attempt 3
=========================================================

Rows
   As attempt 1.

Change
   Attempt 2 at two thirds of its currents. The copy is fed 8 uA (6.7 uA in the follower and driver
   diodes, 10.7 um and 1.75 um), the cascode unit XNCN takes 2.7 uA at 2.7 um, and the halves are
   1130 um over 1180 um, so the part that follows the rppd corner stays near 0.4 V. The branch
   takes 10.8 uA against 9.9 uA before any of these attempts, from an operating point of the bias
   block alone at tt.

Figure reached
   Function bench through ``signoff sim`` on the extracted core at every corner. The last three
   corners (fs, sf and tt devices with wcs passives at 105 C and 3.0 V) are skews that no
   configuration holds yet, run from a scratch configuration with the same bench. Kept.

   =====================  ==========  ============================================
   Corner                 Margin      Set by
   =====================  ==========  ============================================
   tt                     156.6 mV    top sources
   ss_3v0_105c            120.1 mV    PMOS cascodes
   ss_3v0_m40c            140.5 mV    top sources
   ff_3v6_m40c            153.2 mV    top sources
   ff_3v0_105c            119.2 mV    bottom tracking outputs at source CM 0
   ss_3v6_m40c            149.3 mV    top sources
   ff_3v6_m40c_rcwcs      155.0 mV    top sources
   ss_3v0_105c_rcbcs      160.9 mV    top sources
   ff_3v0_105c_rwcs       40.0 mV     bottom tracking outputs at source CM 0
   ff_3v6_105c_rwcs       27.2 mV     NMOS cascodes at source CM VDDA/2
   fs_3v0_105c_rwcs       73.9 mV     bottom tracking outputs at source CM 0
   sf_3v0_105c_rwcs       141.9 mV    bottom tracking outputs at source CM 0
   tt_3v0_105c_rwcs       108.3 mV    bottom tracking outputs at source CM 0
   =====================  ==========  ============================================

   The top stack does not depend on VCN, and the unchanged design read 156.6 mV at tt and
   120.0 mV at ss_3v0_105c. The gain stays 1.9994 to 1.9999 and the output common-mode error at most
   7.4 mV at the four signed-off corners. The loop bench reads dc_gain 76.2 dB at ff_3v0_105c_rwcs,
   77.3 dB at ff_3v6_105c_rwcs and 89.0 dB at tt, with pm_cm 52.0 deg at tt. The supply bench reads
   1.9596 mA at tt, against 1.9633 mA for the unchanged design in the same view.

   The two crossing corners still miss saturation_margin, and VCN cannot reach them. At
   ff_3v0_105c_rwcs the NMOS cascodes' margin at source CM VDDA/2 and the bottom tracking outputs'
   margin at source CM 0 add up to 83 to 97 mV for the old gate line and each of the four tried
   here, and to 56 to 76 mV at ff_3v6_105c_rwcs, so no VCN gives both 100 mV. The fast devices put
   the first-stage outputs at 1.36 V while the wcs rppd raises the bottom stack's degeneration. With
   this design about 110 mV (3.0 V) and 135 mV (3.6 V) more must be found between the first-stage
   outputs and the bottom stack, in loop 1's replica level or in the bottom stack's degeneration.
