read_liberty trial.lib
report_lib_cell ucross_trial/LSUP_X1
exit
