* Mixer core
.subckt mixer_core VDD VSS gm_en sw_en fs ib_gm vcas ib_cg ib_sink rfp rfn dp dn sp sn ct lop lon ifp ifn vgl
xgm VDD VSS gm_en fs rfp rfn dp dn ib_gm vcas gm_stage
xcg VDD VSS sw_en ib_cg ib_sink sp sn qp qn ct cg_buffer
xquad VSS lop lon qp qn ifp ifn quad
xload VDD VSS vgl ifp ifn if_load
.ends mixer_core
