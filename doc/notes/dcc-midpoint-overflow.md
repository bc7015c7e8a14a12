# dcc: the midpoint wrapped to code 0

The first dcc bench run at ss with every wire load doubled stopped with no complete spine cycle in the measurement window of sample 2. That sample read low at every trial code in both halves of the search, so both results were 31. The midpoint was summed in six bits, and 31 + 31 + 2 = 64 wrapped to 0, so the search set code 0 and the spine's pulse at ss collapsed. The Icarus testbench had no case with both flips at the top of the range.

The sum is now seven bits wide, so two results of 31 give code 31 as intended. The testbench has two more cases, the duty below and above the whole range, and the old logic fails the first of them. The runs at tt, ss and ff with normal wire loads had no sample with both results at 31 (at ss sample 2 ended at code 31 from two results that add up to 60 or 61), so their figures stand.
