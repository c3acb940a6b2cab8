# Taps at both ends of every row and between. tapcell staggers its taps from row to row, two
# distances apart within a row, so 18 um gives the template's 36 um pitch.
tapcell -distance 18 -tapcell_master hv_tap -endcap_master hv_tap
