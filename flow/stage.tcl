source $::env(PLATFORM_DIR)/setRC.tcl

# write_sdc drops derates and driving cells, so the SDC that each stage reads has neither
source $::env(CORR_TRIM_DERATE)
