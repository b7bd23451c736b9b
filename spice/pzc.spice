* ------------------------------------------------------------------------------
* pzc.spice : fully compensated pole-zero cancellation stage
* ------------------------------------------------------------------------------
.subckt pzc csa_out vref vgf out vbp vcp vcn vdd vss
Xnet   csa_out vgf vg   out  vss  pzc_net
Xamp   vg   vref out  vbp  vcp  vcn  vdd  vss  pzc_amp
.ends pzc

.subckt pzc_net csa_out vgf vg out vss
* ==============================================================================
* Pole-zero network
* ==============================================================================
* Each unit repeats Mf of the CSA exactly (same device, same bias, same
* orientation), so the bank carries N = 200 times its current at any leakage.
* Cpz is one plate sized to 200 Cf at typical. As 200 separate kit MIM cells
* the transient operating point does not converge in ngspice. Its smaller
* perimeter share moves the ratio by -0.21 to +0.14 % at the cap corners.
* ---- unit bank begin (written by tools/pzc_bank.py, do not edit) --------
XMpz000 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz000 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz001 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz001 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz002 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz002 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz003 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz003 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz004 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz004 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz005 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz005 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz006 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz006 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz007 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz007 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz008 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz008 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz009 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz009 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz010 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz010 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz011 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz011 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz012 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz012 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz013 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz013 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz014 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz014 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz015 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz015 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz016 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz016 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz017 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz017 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz018 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz018 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz019 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz019 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz020 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz020 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz021 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz021 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz022 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz022 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz023 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz023 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz024 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz024 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz025 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz025 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz026 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz026 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz027 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz027 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz028 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz028 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz029 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz029 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz030 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz030 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz031 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz031 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz032 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz032 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz033 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz033 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz034 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz034 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz035 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz035 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz036 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz036 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz037 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz037 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz038 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz038 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz039 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz039 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz040 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz040 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz041 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz041 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz042 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz042 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz043 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz043 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz044 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz044 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz045 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz045 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz046 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz046 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz047 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz047 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz048 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz048 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz049 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz049 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz050 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz050 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz051 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz051 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz052 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz052 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz053 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz053 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz054 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz054 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz055 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz055 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz056 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz056 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz057 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz057 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz058 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz058 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz059 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz059 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz060 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz060 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz061 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz061 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz062 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz062 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz063 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz063 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz064 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz064 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz065 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz065 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz066 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz066 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz067 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz067 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz068 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz068 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz069 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz069 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz070 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz070 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz071 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz071 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz072 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz072 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz073 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz073 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz074 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz074 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz075 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz075 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz076 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz076 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz077 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz077 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz078 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz078 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz079 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz079 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz080 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz080 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz081 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz081 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz082 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz082 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz083 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz083 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz084 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz084 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz085 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz085 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz086 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz086 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz087 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz087 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz088 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz088 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz089 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz089 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz090 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz090 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz091 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz091 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz092 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz092 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz093 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz093 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz094 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz094 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz095 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz095 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz096 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz096 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz097 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz097 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz098 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz098 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz099 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz099 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz100 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz100 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz101 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz101 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz102 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz102 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz103 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz103 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz104 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz104 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz105 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz105 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz106 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz106 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz107 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz107 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz108 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz108 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz109 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz109 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz110 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz110 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz111 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz111 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz112 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz112 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz113 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz113 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz114 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz114 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz115 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz115 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz116 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz116 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz117 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz117 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz118 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz118 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz119 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz119 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz120 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz120 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz121 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz121 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz122 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz122 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz123 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz123 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz124 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz124 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz125 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz125 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz126 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz126 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz127 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz127 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz128 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz128 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz129 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz129 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz130 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz130 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz131 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz131 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz132 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz132 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz133 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz133 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz134 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz134 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz135 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz135 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz136 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz136 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz137 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz137 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz138 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz138 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz139 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz139 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz140 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz140 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz141 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz141 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz142 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz142 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz143 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz143 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz144 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz144 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz145 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz145 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz146 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz146 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz147 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz147 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz148 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz148 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz149 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz149 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz150 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz150 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz151 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz151 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz152 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz152 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz153 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz153 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz154 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz154 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz155 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz155 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz156 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz156 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz157 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz157 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz158 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz158 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz159 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz159 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz160 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz160 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz161 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz161 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz162 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz162 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz163 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz163 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz164 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz164 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz165 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz165 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz166 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz166 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz167 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz167 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz168 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz168 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz169 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz169 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz170 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz170 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz171 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz171 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz172 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz172 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz173 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz173 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz174 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz174 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz175 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz175 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz176 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz176 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz177 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz177 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz178 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz178 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz179 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz179 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz180 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz180 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz181 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz181 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz182 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz182 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz183 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz183 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz184 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz184 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz185 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz185 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz186 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz186 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz187 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz187 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz188 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz188 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz189 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz189 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz190 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz190 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz191 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz191 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz192 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz192 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz193 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz193 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz194 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz194 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz195 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz195 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz196 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz196 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz197 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz197 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz198 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz198 csa_out vg  cap_cmim w=5.7u l=5.7u
XMpz199 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XCpz199 csa_out vg  cap_cmim w=5.7u l=5.7u
* ---- unit bank end -------------------------------------------------------

* ==============================================================================
* Feedback and baseline
* ==============================================================================
* tau0 = Rs Cs = 1.5 us, gain Cpz/Cs = 10.5
XCs    out  vg   cap_cmim w=25.1u l=25.1u
* Rs 1.58 Mohm, 6060 squares, split in 8 for its distributed body capacitance
XRs1   out  rs1  vss rppd w=0.5u l=383u
XRs2   rs1  rs2  vss rppd w=0.5u l=383u
XRs3   rs2  rs3  vss rppd w=0.5u l=383u
XRs4   rs3  rs4  vss rppd w=0.5u l=383u
XRs5   rs4  rs5  vss rppd w=0.5u l=383u
XRs6   rs5  rs6  vss rppd w=0.5u l=383u
XRs7   rs6  rs7  vss rppd w=0.5u l=383u
XRs8   rs7  vg   vss rppd w=0.5u l=383u
* Rb = Rs / 0.7 lifts the baseline to 1.7 vref, which keeps the shaper above its
* op-amps' input floor at 1 nA and 3.0 V
XRb1   vg   rb1  vss rppd w=0.5u l=547u
XRb2   rb1  rb2  vss rppd w=0.5u l=547u
XRb3   rb2  rb3  vss rppd w=0.5u l=547u
XRb4   rb3  rb4  vss rppd w=0.5u l=547u
XRb5   rb4  rb5  vss rppd w=0.5u l=547u
XRb6   rb5  rb6  vss rppd w=0.5u l=547u
XRb7   rb6  rb7  vss rppd w=0.5u l=547u
XRb8   rb7  vss  vss rppd w=0.5u l=547u

.ends pzc_net

* ==============================================================================
* Amplifier: PMOS input, cascoded NMOS mirror, NMOS common-source output
* ==============================================================================
.subckt pzc_amp vg vref out vbp vcp vcn vdd vss
* ---- tail, 20 uA ----------------------------------------------------------
XMt    tc   vbp  vdd  vdd  sg13_hv_pmos w=24u l=2u ng=4
XMtc   tail vcp  tc   vdd  sg13_hv_pmos w=24u l=1u ng=4

* ---- input pair -----------------------------------------------------------
XMa    x    vref tail tail sg13_hv_pmos w=40u l=1u ng=4
XMb    db   vg   tail tail sg13_hv_pmos w=40u l=1u ng=4

* ---- wide-swing cascode mirror --------------------------------------------
XMna   sa   db   vss  vss  sg13_hv_nmos w=4u  l=2u ng=2
XMnb   sb   db   vss  vss  sg13_hv_nmos w=4u  l=2u ng=2
XMnac  x    vcn  sa   vss  sg13_hv_nmos w=4u  l=1u ng=2
XMnbc  db   vcn  sb   vss  sg13_hv_nmos w=4u  l=1u ng=2

* ---- output stage, 40 uA --------------------------------------------------
XMo    out  x    vss  vss  sg13_hv_nmos w=16u l=1u ng=2
XMos   out  vbp  vdd  vdd  sg13_hv_pmos w=48u l=2u ng=8

* ---- Miller compensation --------------------------------------------------
XCc    x    cz   cap_cmim w=26u l=26u
XRz    cz   out  vss rppd w=1u l=20u
.ends pzc_amp
