* pvr_tdpl_fa_1: TDPL full adder from five gate cores
* S = DISCHARGE | (EVAL & (A ^ B ^ CI)), CO = DISCHARGE | (EVAL & maj(A, B, CI)), for valid inputs.
* Each core is the AND or XOR gate's, with its devices and inner nets suffixed by the core's name:
* p gives P = A ^ B, g gives G = A & B, s gives S = P ^ CI, t gives T = P & CI, and c is an AND
* core on G_N and T_N whose outputs are taken the other way round, so that CO = G | T.

.subckt pvr_tdpl_fa_1 A A_N B B_N CI CI_N EVAL DISCHARGE S S_N CO CO_N VDD VSS

* first stage: P = A ^ B
XMHA_p vhead_p DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMHB_p vhead_p DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_p dyn_p EVAL vhead_p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_N_p dyn_n_p EVAL vhead_p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_p dyn_p dyn_n_p vhead_p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_N_p dyn_n_p dyn_p vhead_p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSN_p dyn_p dyn_n_p top_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMSN_N_p dyn_n_p dyn_p top_n_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMAO_p top_p VDD top_n_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_p top_p A p_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N_p top_p A_N q_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N2_p top_n_p A_N p_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA2_p top_n_p A q_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_N_p p_p B_N foot_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_p q_p B foot_p VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMF_p foot_p EVAL VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_p dyn_p DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_N_p dyn_n_p DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_p P dyn_p VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_p P dyn_p VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_N_p P_N dyn_n_p VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_N_p P_N dyn_n_p VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* first stage: G = A & B
XMHA_g vhead_g DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMHB_g vhead_g DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_g dyn_g EVAL vhead_g VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_N_g dyn_n_g EVAL vhead_g VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_g dyn_g dyn_n_g vhead_g VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_N_g dyn_n_g dyn_g vhead_g VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSN_g dyn_g dyn_n_g top_g VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMSN_N_g dyn_n_g dyn_g top_n_g VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMAO_g top_g VDD top_n_g VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_g top_g A mid_g VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_g mid_g B foot_g VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N_g top_n_g A_N mid_g VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_N_g top_n_g B_N foot_g VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMF_g foot_g EVAL VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_g dyn_g DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_N_g dyn_n_g DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_g G dyn_g VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_g G dyn_g VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_N_g G_N dyn_n_g VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_N_g G_N dyn_n_g VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* second stage: S = P ^ CI
XMHA_s vhead_s DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMHB_s vhead_s DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_s dyn_s EVAL vhead_s VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_N_s dyn_n_s EVAL vhead_s VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_s dyn_s dyn_n_s vhead_s VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_N_s dyn_n_s dyn_s vhead_s VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSN_s dyn_s dyn_n_s top_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMSN_N_s dyn_n_s dyn_s top_n_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMAO_s top_s VDD top_n_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_s top_s P p_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N_s top_s P_N q_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N2_s top_n_s P_N p_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA2_s top_n_s P q_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_N_s p_s CI_N foot_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_s q_s CI foot_s VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMF_s foot_s EVAL VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_s dyn_s DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_N_s dyn_n_s DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_s S dyn_s VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_s S dyn_s VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_N_s S_N dyn_n_s VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_N_s S_N dyn_n_s VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* second stage: T = P & CI
XMHA_t vhead_t DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMHB_t vhead_t DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_t dyn_t EVAL vhead_t VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_N_t dyn_n_t EVAL vhead_t VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_t dyn_t dyn_n_t vhead_t VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_N_t dyn_n_t dyn_t vhead_t VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSN_t dyn_t dyn_n_t top_t VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMSN_N_t dyn_n_t dyn_t top_n_t VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMAO_t top_t VDD top_n_t VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_t top_t P mid_t VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_t mid_t CI foot_t VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N_t top_n_t P_N mid_t VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_N_t top_n_t CI_N foot_t VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMF_t foot_t EVAL VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_t dyn_t DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_N_t dyn_n_t DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_t T dyn_t VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_t T dyn_t VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_N_t T_N dyn_n_t VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_N_t T_N dyn_n_t VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* third stage: CO_N = G_N & T_N, so CO = T | (G & T_N)
XMHA_c vhead_c DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMHB_c vhead_c DISCHARGE VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_c dyn_c EVAL vhead_c VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMPC_N_c dyn_n_c EVAL vhead_c VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_c dyn_c dyn_n_c vhead_c VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSP_N_c dyn_n_c dyn_c vhead_c VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMSN_c dyn_c dyn_n_c top_c VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMSN_N_c dyn_n_c dyn_c top_n_c VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMAO_c top_c VDD top_n_c VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_c top_c G_N mid_c VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_c mid_c T_N foot_c VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMA_N_c top_n_c G mid_c VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMB_N_c top_n_c T foot_c VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMF_c foot_c EVAL VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_c dyn_c DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMD_N_c dyn_n_c DISCHARGE VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_c CO_N dyn_c VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_c CO_N dyn_c VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMOP_N_c CO dyn_n_c VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
XMON_N_c CO dyn_n_c VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

.ends pvr_tdpl_fa_1
