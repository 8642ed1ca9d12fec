# ROUTED ENGINE AT THE TYPICAL CORNER
set results $::env(ENGINE_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(ENGINE_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# ACTIVITY OF THE CONVERSION
read_vcd -scope ctdsm_model_tb/engine $::env(ENGINE_VCD)
report_activity_annotation > annotation.rpt
report_power -digits 4 > power.rpt
