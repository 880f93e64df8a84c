# written by python3 -m tesmo.layout.fabric --pg-spec tests/cases/pg_spec.yaml; do not edit
# tesmo pg on the 4 x 4 fabric: each tile is its own VGND island,
# named r<row>t<tile> after its pins' labels
supplies: {power: VDD, ground: VSS}
modes:                       # lead paper, Table 1; a footer without DROWSY follows SLEEP
  active: {SLEEP: 0}
  sleep: {SLEEP: 1}
input_limit: 12
search_limit: 200000
cells:
  tesmo_rbuf_4: {role: gated, inputs: [A]}
  tesmo_cfglat_1: {role: gated, inputs: [D, G]}
  tesmo_foot1_hv:
    role: footer
    controls: [SLEEP]
    devices:
      MF: {kind: nmos, sd: [VGND, VSS]}
  tesmo_edgetap: {role: tap}
stitch_cells: [tesmo_tile]
tiles: {from: net, pattern: '^(r[0-9]+t[0-9]+)_'}
islands:
  r0t0: {tile: r0t0, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r0t1: {tile: r0t1, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r0t2: {tile: r0t2, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r0t3: {tile: r0t3, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r1t0: {tile: r1t0, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r1t1: {tile: r1t1, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r1t2: {tile: r1t2, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r1t3: {tile: r1t3, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r2t0: {tile: r2t0, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r2t1: {tile: r2t1, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r2t2: {tile: r2t2, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r2t3: {tile: r2t3, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r3t0: {tile: r3t0, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r3t1: {tile: r3t1, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r3t2: {tile: r3t2, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
  r3t3: {tile: r3t3, footers: {tesmo_foot1_hv: 8}, gated: {tesmo_rbuf_4: 4, tesmo_cfglat_1: 1}}
