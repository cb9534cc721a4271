set results $::env(KITE_RESULTS)

read_liberty $::env(KITE_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(KITE_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
