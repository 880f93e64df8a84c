# tesmo pg on each slice alone (build/gds/<cell>.gds with --cell <cell>): no
# island is judged, because a gated slice alone has no footer
supplies: {power: VDD, ground: VSS}
modes:                       # lead paper, Table 1; a footer without DROWSY follows SLEEP
  active: {SLEEP: 0}
  sleep: {SLEEP: 1}
input_limit: 12
search_limit: 200000
cells: &cells
  tesmo_rbuf_4: {role: gated, inputs: [A]}
  tesmo_cfglat_1: {role: gated, inputs: [D, G]}
  tesmo_foot1_hv:
    role: footer
    controls: [SLEEP]
    devices:
      MF: {kind: nmos, sd: [VGND, VSS]}
  tesmo_foot1_lv:
    role: footer
    controls: [SLEEP]
    devices:
      MF: {kind: nmos, sd: [VGND, VSS]}
  tesmo_edgetap: {role: tap}
