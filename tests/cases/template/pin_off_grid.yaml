# Pin A at x0 = 0.207, off the 0.005 um grid: refused.
kit: ihp-sg13g2
row: {height: 3.78, site: 0.48, bit_pitch_sites: 10}
rails: {layer: Metal1, width: 0.44, vss_y: 0.0, vdd_y: 3.78}
taps:
  ptap: {activ: [-0.15, 0.15], psd: [-0.18, 0.18]}
  ntap: {activ: [3.63, 3.93]}
  cont_y: [-0.08, 0.08]
  cont_first_x: 0.16
  cont_size: 0.16
nwell: {y0: 1.75, y1: 4.17, overhang: 0.24}
psd: {pmos_band: [1.76, 3.60], overhang: 0.07}
vgnd: {layer: Metal2, y: [0.64, 1.04], side_gap: 0.005}
tracks:
  Metal1: {x_pitch: 0.48, y_pitch: 0.48, x_offset: 0.0, y_offset: 0.0}
  Metal2: {x_pitch: 0.42, y_pitch: 0.42, x_offset: 0.0, y_offset: 0.0}
footer_profile: {tgo_inside: 0.43, hv_clear_side: 0.86, nwell_strip_y0: 3.10}
cells:
  tesmo_case_8:
    width_sites: 8
    pins:
      A:    {layer: Metal1, rect: [0.207, 1.52, 0.625, 1.84]}
      VGND: {layer: Metal2, rect: [0.005, 0.64, 3.835, 1.04]}
  tesmo_case_1:
    width_sites: 1
    pins:
      B:    {layer: Metal1, rect: [0.16, 1.52, 0.32, 1.84]}
