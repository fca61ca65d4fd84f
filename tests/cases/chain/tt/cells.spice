* The cells of bench chain_stress
* ct_sampler_pair
.subckt ct_sampler_pair S_VIN S_HOLD S_BOOST S_RESET R_VIN R_HOLD R_BOOST R_RESET CLK_SMP VDD VSS
XSMSN S_VIN S_RESET S_HOLD VSS sg13_lv_nmos w=8u l=0.13u
XSMIN RST CLK_SMP VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XSMBN S_X CLK_SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSMBTN S_X RST S_VIN VSS sg13_lv_nmos w=4u l=0.13u
XSMBL1 S_RESET VDD S_Y VSS sg13_lv_nmos w=0.5u l=0.13u
XSMBL2 S_Y CLK_SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XSMSP S_VIN CLK_SMP S_HOLD VDD sg13_lv_pmos w=8u l=0.13u
XSMIP RST CLK_SMP VDD VDD sg13_lv_pmos w=1u l=0.5u
XSMBP S_BOOST RST VDD VDD sg13_lv_pmos w=1u l=0.13u
XSMBTP S_X CLK_SMP S_VIN VDD sg13_lv_pmos w=4u l=0.13u
XSMBS S_RESET CLK_SMP S_BOOST VDD sg13_lv_pmos w=1u l=0.13u
XSMCH S_HOLD VSS cap_cmim w=25.765u l=25.765u
XSMCB S_BOOST S_X cap_cmim w=6u l=6u
XRMSN R_VIN R_RESET R_HOLD VSS sg13_lv_nmos w=8u l=0.13u
XRMIN RST CLK_SMP VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XRMBN R_X CLK_SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRMBTN R_X RST R_VIN VSS sg13_lv_nmos w=4u l=0.13u
XRMBL1 R_RESET VDD R_Y VSS sg13_lv_nmos w=0.5u l=0.13u
XRMBL2 R_Y CLK_SMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRMSP R_VIN CLK_SMP R_HOLD VDD sg13_lv_pmos w=8u l=0.13u
XRMIP RST CLK_SMP VDD VDD sg13_lv_pmos w=1u l=0.5u
XRMBP R_BOOST RST VDD VDD sg13_lv_pmos w=1u l=0.13u
XRMBTP R_X CLK_SMP R_VIN VDD sg13_lv_pmos w=4u l=0.13u
XRMBS R_RESET CLK_SMP R_BOOST VDD sg13_lv_pmos w=1u l=0.13u
XRMCH R_HOLD VSS cap_cmim w=25.765u l=25.765u
XRMCB R_BOOST R_X cap_cmim w=6u l=6u
.ends ct_sampler_pair

* ct_stage_pair
.subckt ct_stage_pair S_IN S_OUT S_PHI S_HOLD S_BOOST S_RESET R_IN R_OUT R_PHI R_HOLD R_BOOST R_RESET VSS
XSMD S_IN S_IN S_OUT VSS sg13_lv_nmos w=4u l=2u
XSMU S_OUT S_BOOST S_M VSS sg13_lv_nmos w=1u l=0.13u
XSML S_M S_RESET S_HOLD VSS sg13_lv_nmos w=1u l=0.13u
XSMC S_OUT S_PHI cap_cmim w=7.945u l=7.945u
XRMD R_IN R_IN R_OUT VSS sg13_lv_nmos w=4u l=2u
XRMU R_OUT R_BOOST R_M VSS sg13_lv_nmos w=1u l=0.13u
XRML R_M R_RESET R_HOLD VSS sg13_lv_nmos w=1u l=0.13u
XRMC R_OUT R_PHI cap_cmim w=7.945u l=7.945u
.ends ct_stage_pair

* ct_output_pair
.subckt ct_output_pair S_IN S_RAMP S_LATCH S_HOLD S_BOOST S_RESET R_IN R_RAMP R_LATCH R_HOLD R_BOOST R_RESET VDD VSS
XSMD S_IN S_IN S_RAMP VSS sg13_lv_nmos w=4u l=2u
XSMU S_RAMP S_BOOST S_M VSS sg13_lv_nmos w=1u l=0.13u
XSML S_M S_RESET S_HOLD VSS sg13_lv_nmos w=1u l=0.13u
XSMLR S_LATCH S_RESET S_HOLD VSS sg13_lv_nmos w=1u l=0.13u
XSMFN S_RAMP VDD S_LATCH VSS sg13_lv_nmos w=0.3u l=1u
XSMFP S_RAMP VSS S_LATCH VDD sg13_lv_pmos w=0.3u l=1u
XSMCO S_RAMP VSS cap_cmim w=6.48u l=6.48u
XSMCF S_LATCH VSS cap_cmim w=5.11u l=5.11u
XRMD R_IN R_IN R_RAMP VSS sg13_lv_nmos w=4u l=2u
XRMU R_RAMP R_BOOST R_M VSS sg13_lv_nmos w=1u l=0.13u
XRML R_M R_RESET R_HOLD VSS sg13_lv_nmos w=1u l=0.13u
XRMLR R_LATCH R_RESET R_HOLD VSS sg13_lv_nmos w=1u l=0.13u
XRMFN R_RAMP VDD R_LATCH VSS sg13_lv_nmos w=0.3u l=1u
XRMFP R_RAMP VSS R_LATCH VDD sg13_lv_pmos w=0.3u l=1u
XRMCO R_RAMP VSS cap_cmim w=6.48u l=6.48u
XRMCF R_LATCH VSS cap_cmim w=5.11u l=5.11u
.ends ct_output_pair

* ct_clock_gate_pair
.subckt ct_clock_gate_pair S_EN S_PHI1 S_PHI2 R_EN R_PHI1 R_PHI2 CLK_VTC CLK_SMP VDD VSS
XSGCN S_CKB CLK_VTC VSS VSS sg13_lv_nmos w=3u l=0.13u
XSGAN1 S_GA CLK_VTC S_A1 VSS sg13_lv_nmos w=3u l=0.13u
XSGAN2 S_A1 CLK_SMP S_A2 VSS sg13_lv_nmos w=3u l=0.13u
XSGAN3 S_A2 S_EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XSGBN1 S_GB S_CKB S_B1 VSS sg13_lv_nmos w=3u l=0.13u
XSGBN2 S_B1 CLK_SMP S_B2 VSS sg13_lv_nmos w=3u l=0.13u
XSGBN3 S_B2 S_EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XSDAN0 S_PHI1 S_GA VSS VSS sg13_lv_nmos w=4u l=0.13u
XSDAN1 S_PHI1 S_GA VSS VSS sg13_lv_nmos w=4u l=0.13u
XSDBN0 S_PHI2 S_GB VSS VSS sg13_lv_nmos w=4u l=0.13u
XSDBN1 S_PHI2 S_GB VSS VSS sg13_lv_nmos w=4u l=0.13u
XSGCP S_CKB CLK_VTC VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XSGAP1 S_GA CLK_VTC VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XSGAP2 S_GA CLK_SMP VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XSGAP3 S_GA S_EN VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XSGBP1 S_GB S_CKB VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XSGBP2 S_GB CLK_SMP VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XSGBP3 S_GB S_EN VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XSDAP0 S_PHI1 S_GA VDD VDD sg13_lv_pmos w=8u l=0.13u
XSDAP1 S_PHI1 S_GA VDD VDD sg13_lv_pmos w=8u l=0.13u
XSDBP0 S_PHI2 S_GB VDD VDD sg13_lv_pmos w=8u l=0.13u
XSDBP1 S_PHI2 S_GB VDD VDD sg13_lv_pmos w=8u l=0.13u
XRGCN R_CKB CLK_VTC VSS VSS sg13_lv_nmos w=3u l=0.13u
XRGAN1 R_GA CLK_VTC R_A1 VSS sg13_lv_nmos w=3u l=0.13u
XRGAN2 R_A1 CLK_SMP R_A2 VSS sg13_lv_nmos w=3u l=0.13u
XRGAN3 R_A2 R_EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XRGBN1 R_GB R_CKB R_B1 VSS sg13_lv_nmos w=3u l=0.13u
XRGBN2 R_B1 CLK_SMP R_B2 VSS sg13_lv_nmos w=3u l=0.13u
XRGBN3 R_B2 R_EN VSS VSS sg13_lv_nmos w=3u l=0.13u
XRDAN0 R_PHI1 R_GA VSS VSS sg13_lv_nmos w=4u l=0.13u
XRDAN1 R_PHI1 R_GA VSS VSS sg13_lv_nmos w=4u l=0.13u
XRDBN0 R_PHI2 R_GB VSS VSS sg13_lv_nmos w=4u l=0.13u
XRDBN1 R_PHI2 R_GB VSS VSS sg13_lv_nmos w=4u l=0.13u
XRGCP R_CKB CLK_VTC VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRGAP1 R_GA CLK_VTC VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRGAP2 R_GA CLK_SMP VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRGAP3 R_GA R_EN VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRGBP1 R_GB R_CKB VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRGBP2 R_GB CLK_SMP VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRGBP3 R_GB R_EN VDD VDD sg13_lv_pmos w=2.5u l=0.13u
XRDAP0 R_PHI1 R_GA VDD VDD sg13_lv_pmos w=8u l=0.13u
XRDAP1 R_PHI1 R_GA VDD VDD sg13_lv_pmos w=8u l=0.13u
XRDBP0 R_PHI2 R_GB VDD VDD sg13_lv_pmos w=8u l=0.13u
XRDBP1 R_PHI2 R_GB VDD VDD sg13_lv_pmos w=8u l=0.13u
.ends ct_clock_gate_pair
