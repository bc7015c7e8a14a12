# dcc: varactor nodes did not have equal gain

With bit 4 on two varactor nodes and the lower bits on the other two, the carry step into bit 4 was 1.7 % against 0.58 % for bit 0 (code sweep at tt, setup of tb/dcc_codes_tt.sp). The node gains differed by about 8 %, and a carry into bit 4 subtracts two groups of 15 and 16 units, so a small gain error became a large step. The bits are now spread so that every node holds 8 units, a quarter of each of bits 2 to 4 and one more unit of bit 1, bit 0 or a fixed zero, and a carry then changes one unit on one node whatever the node gains are.

A second difference came from the stage after the last varactor node. It drove the light outbuf input while the other drivers drove varactor nodes, so the last node's units were worth 0.75 % instead of about 0.55 %. A fixed bank of the same size, held at four units each way, now loads the node after it, so the stage after every varactor node is equally slow.
