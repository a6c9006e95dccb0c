name: indoor_pump
kit: sky130A
topology: [series_parallel
