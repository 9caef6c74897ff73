* Virbel core: transconductor, steering pair and LO quad, drawn as one layout

.subckt virbel_core gp gn sp sn vk vb qgp qgn ifp ifn vdd vss
xgm xp xn gp gn sp sn vss virbel_gm
xbleed xp xn yp yn vk vb vdd vss virbel_bleed
xquad yp yn qgp qgn ifp ifn vss virbel_quad
.ends virbel_core
