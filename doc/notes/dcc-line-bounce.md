# dcc: code lines bounced and the major carries lost weight

The first code sweep of the dcc and outbuf at tt (the setup of tb/dcc_codes_tt.sp) gave steps of about 0.3 % at the carries into bits 3 and 4 against about 0.55 % at the others. Every varactor swaps channel charge with its code line on each edge, and the lines were driven by one- and two-fin inverters with no decoupling. The lines of the upper bits carry more varactor fins for each driver fin, so they bounced further and their units lost more charge than the units of the lower bits. Without decoupling the carry step into bit 4 went the other way, to 1.35 %.

Each line driver now has one fin for every two varactor fins on its line, and each line has 1 fF of decoupling for every varactor fin. With those, the carry steps fall within the spread of the other steps (0.53 to 0.59 % in tb/dcc_codes_tt.sp, after the length trim in the note on the step limit).
