| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and inverse at 100 MHz, errors at the typical corner | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic |
| Checkerboard and inverse over 16 words at 100 MHz, errors on the critical row and column | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic |
| Clock edge to valid output, extracted columns | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic |
| Clock edge to valid output, stretch goal | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic (stretch) |
| Bitline swing at sense enable less sense amplifier offset, mean minus 3 sigma, no trim | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic |
| Wrong reads after a 200 fC strike on each sensitive node of a critical-column cell in hold | at most 0 | 0 | x | tt | 0 | 0 | missed on the schematic |
| Wrong reads after a 500 fC strike, stretch goal | at most 0 | 0 | x | tt | 0 | 0 | missed on the schematic (stretch) |
| Standby supply current of the whole macro divided by 256 bits | at most 0 | 0 | x | tt | 0 | 0 | missed on the schematic |
| Energy of one 16-bit read, analog macro without the controller | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic |
| Real-number model read access against the extracted transistors | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic |
| Read access of the real-number model, the sum of its block delays | at most 5 | 3.22 | ns | ss_cold | 3.22 | 3.22 | met on the schematic |
| Wrong reads of the real-number model over 10,000 random accesses | at most 0 | 0 | reads | tt | 0 | 0 | met on the schematic |
| Read access of the model with its built-in parameters against the extracted transistors | at most 10 | 3.57 | % | tt | 3.57 | 3.57 | met on the schematic |
| Wrong bits of the first writes and reads after power-up and after a 10 us standby | at most 0 | 16 | bits | ss_cold | 0 | 16 | missed on the schematic |
| Failed checks of the self-checking bench around the model | at most 0 | 0 | x | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | x | tt | 0 | 0 | met |
| Worst setup slack, slow corner, 5% derate | at most 0 | 0 | x | tt | 0 | 0 | met |
| Worst hold slack, slow corner, 5% derate | at most 0 | 0 | x | tt | 0 | 0 | met |
| Worst setup slack, fast corner, 5% derate | at most 0 | 0 | x | tt | 0 | 0 | met |
| Worst hold slack, fast corner, 5% derate | at most 0 | 0 | x | tt | 0 | 0 | met |
| Routing, antenna and DRC violations of the routed controller | at most 0 | 0 | x | tt | 0 | 0 | met |
| Read-1 swing at sense enable less the signed sense offset, mean minus 3 sigma | at most 0 | 0 | x | tt | 0 | 0 | met on the schematic |
| Worst time after a 200 fC strike for q to return within 10% of its rail | at most 0 | 0 | x | tt | 0 | 0 | missed on the schematic |
