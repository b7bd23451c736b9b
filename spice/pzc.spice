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
* Cpz is 200 units of Cf's size, so the ratio holds at every cap corner. The
* units are one instance with m because 200 separate kit MIM cells slow the
* 1 nA transients tenfold; their mismatch is then one draw, which overstates
* the bank's by a factor of 14.
XCpz   csa_out vg  cap_cmim w=5.7u l=5.7u m=200
* ---- unit bank begin (written by tools/pzc_bank.py, do not edit) --------
XMpz000 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz001 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz002 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz003 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz004 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz005 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz006 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz007 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz008 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz009 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz010 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz011 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz012 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz013 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz014 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz015 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz016 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz017 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz018 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz019 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz020 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz021 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz022 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz023 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz024 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz025 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz026 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz027 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz028 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz029 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz030 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz031 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz032 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz033 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz034 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz035 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz036 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz037 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz038 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz039 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz040 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz041 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz042 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz043 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz044 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz045 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz046 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz047 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz048 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz049 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz050 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz051 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz052 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz053 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz054 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz055 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz056 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz057 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz058 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz059 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz060 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz061 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz062 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz063 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz064 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz065 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz066 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz067 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz068 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz069 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz070 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz071 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz072 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz073 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz074 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz075 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz076 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz077 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz078 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz079 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz080 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz081 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz082 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz083 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz084 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz085 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz086 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz087 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz088 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz089 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz090 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz091 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz092 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz093 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz094 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz095 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz096 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz097 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz098 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz099 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz100 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz101 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz102 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz103 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz104 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz105 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz106 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz107 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz108 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz109 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz110 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz111 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz112 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz113 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz114 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz115 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz116 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz117 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz118 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz119 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz120 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz121 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz122 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz123 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz124 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz125 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz126 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz127 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz128 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz129 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz130 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz131 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz132 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz133 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz134 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz135 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz136 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz137 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz138 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz139 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz140 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz141 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz142 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz143 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz144 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz145 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz146 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz147 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz148 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz149 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz150 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz151 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz152 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz153 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz154 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz155 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz156 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz157 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz158 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz159 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz160 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz161 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz162 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz163 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz164 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz165 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz166 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz167 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz168 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz169 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz170 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz171 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz172 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz173 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz174 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz175 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz176 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz177 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz178 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz179 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz180 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz181 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz182 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz183 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz184 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz185 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz186 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz187 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz188 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz189 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz190 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz191 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz192 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz193 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz194 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz195 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz196 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz197 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz198 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
XMpz199 vg   vgf csa_out csa_out sg13_hv_pmos w=2u l=10u
* ---- unit bank end -------------------------------------------------------

* ==============================================================================
* Feedback and baseline
* ==============================================================================
* tau0 = Rs Cs = 1.5 us, gain Cpz/Cs = 10.1
XCs    out  vg   cap_cmim w=25.6u l=25.6u
* Rs 1.52 Mohm, 5890 squares, split in 8 for its distributed body capacitance
XRs1   out  rs1  vss rppd w=0.5u l=368.3u
XRs2   rs1  rs2  vss rppd w=0.5u l=368.3u
XRs3   rs2  rs3  vss rppd w=0.5u l=368.3u
XRs4   rs3  rs4  vss rppd w=0.5u l=368.3u
XRs5   rs4  rs5  vss rppd w=0.5u l=368.3u
XRs6   rs5  rs6  vss rppd w=0.5u l=368.3u
XRs7   rs6  rs7  vss rppd w=0.5u l=368.3u
XRs8   rs7  vg   vss rppd w=0.5u l=368.3u
* Rb = Rs / 0.7 lifts the baseline to 1.7 vref, which keeps the shaper above its
* op-amps' input floor at 1 nA and 3.0 V
XRb1   vg   rb1  vss rppd w=0.5u l=526.2u
XRb2   rb1  rb2  vss rppd w=0.5u l=526.2u
XRb3   rb2  rb3  vss rppd w=0.5u l=526.2u
XRb4   rb3  rb4  vss rppd w=0.5u l=526.2u
XRb5   rb4  rb5  vss rppd w=0.5u l=526.2u
XRb6   rb5  rb6  vss rppd w=0.5u l=526.2u
XRb7   rb6  rb7  vss rppd w=0.5u l=526.2u
XRb8   rb7  vss  vss rppd w=0.5u l=526.2u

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
