# The cell variables of block/platform/config.mk, with hv_missing_1 among the fill cells
export DONT_USE_CELLS = hv_tap hv_fill_1 hv_fill_2
export FILL_CELLS = hv_fill_2 hv_fill_1 hv_missing_1
export TIEHI_CELL_AND_PORT = hv_tiehi L_HI
export TIELO_CELL_AND_PORT = hv_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = hv_buf_2 A X
export ABC_DRIVER_CELL = hv_buf_2
export CTS_BUF_LIST = hv_buf_2
