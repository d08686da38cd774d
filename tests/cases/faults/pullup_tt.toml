# tt figures of the signoff run of signoff/sram8t.toml at commit 1ac2e00: the swing sweep of bench
# swing beside this file, the write margin of the clean run and that of the run of fault pullup_4x
temp = 27.0
vdd = 0.6
clean_mv = 342.537
faulted_mv = 303.545
