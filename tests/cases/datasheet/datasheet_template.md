# krill-ledger test datasheet

The figures of the last run are given below.

<!-- figures -->

Each failure of the cell in sigma is given below.

<!-- sigma -->

![Write and read of word 15](plots/read_write_tt.png)

![Timing](plots/timing.png)

The model's parameters are listed below.

<!-- model_parameters -->

Standby leakage is given below.

<!-- leakage -->

![Leakage](plots/leakage_temperature.png)

Standby current against VDDA is given below.

<!-- leakage_vdda -->

![Standby current against VDDA](plots/leakage_vdda.png)

The planted faults are listed below.

<!-- faults -->

The core's area is given below.

<!-- area -->

![The drawn core](plots/core_layout.png)

The open items are listed below.

<!-- pending -->

<!-- run -->
