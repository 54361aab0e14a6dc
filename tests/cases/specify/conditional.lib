/* Case of tests/specify.test: an XOR-like cell with one arc from A to Y under each level of B,
   cell_rise and cell_fall 0.1 and 0.11 ns when B, 0.2 and 0.21 ns when !B, at index 4,4 */
library ("conditional") {
    cell ("cell_c") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(A & !B) | (!A & B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2819, 0.6495, 1.5000");
                    index_2 ("0.0005, 0.0012, 0.0029, 0.0071, 0.0172, 0.0416, 0.1007");
                    values ("0.05000, 0.05010, 0.05020, 0.05030, 0.05040, 0.05050, 0.05060", \
                            "0.05100, 0.05110, 0.05120, 0.05130, 0.05140, 0.05150, 0.05160", \
                            "0.05200, 0.05210, 0.05220, 0.05230, 0.05240, 0.05250, 0.05260", \
                            "0.05300, 0.05310, 0.05320, 0.10000, 0.05340, 0.05350, 0.05360", \
                            "0.05400, 0.05410, 0.05420, 0.05430, 0.05440, 0.05450, 0.05460", \
                            "0.05500, 0.05510, 0.05520, 0.05530, 0.05540, 0.05550, 0.05560", \
                            "0.05600, 0.05610, 0.05620, 0.05630, 0.05640, 0.05650, 0.05660");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2819, 0.6495, 1.5000");
                    index_2 ("0.0005, 0.0012, 0.0029, 0.0071, 0.0172, 0.0416, 0.1007");
                    values ("0.05000, 0.05010, 0.05020, 0.05030, 0.05040, 0.05050, 0.05060", \
                            "0.05100, 0.05110, 0.05120, 0.05130, 0.05140, 0.05150, 0.05160", \
                            "0.05200, 0.05210, 0.05220, 0.05230, 0.05240, 0.05250, 0.05260", \
                            "0.05300, 0.05310, 0.05320, 0.11000, 0.05340, 0.05350, 0.05360", \
                            "0.05400, 0.05410, 0.05420, 0.05430, 0.05440, 0.05450, 0.05460", \
                            "0.05500, 0.05510, 0.05520, 0.05530, 0.05540, 0.05550, 0.05560", \
                            "0.05600, 0.05610, 0.05620, 0.05630, 0.05640, 0.05650, 0.05660");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                cell_rise ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2819, 0.6495, 1.5000");
                    index_2 ("0.0005, 0.0012, 0.0029, 0.0071, 0.0172, 0.0416, 0.1007");
                    values ("0.05000, 0.05010, 0.05020, 0.05030, 0.05040, 0.05050, 0.05060", \
                            "0.05100, 0.05110, 0.05120, 0.05130, 0.05140, 0.05150, 0.05160", \
                            "0.05200, 0.05210, 0.05220, 0.05230, 0.05240, 0.05250, 0.05260", \
                            "0.05300, 0.05310, 0.05320, 0.20000, 0.05340, 0.05350, 0.05360", \
                            "0.05400, 0.05410, 0.05420, 0.05430, 0.05440, 0.05450, 0.05460", \
                            "0.05500, 0.05510, 0.05520, 0.05530, 0.05540, 0.05550, 0.05560", \
                            "0.05600, 0.05610, 0.05620, 0.05630, 0.05640, 0.05650, 0.05660");
                }
                cell_fall ("delay_7x7") {
                    index_1 ("0.0100, 0.0230, 0.0531, 0.1223, 0.2819, 0.6495, 1.5000");
                    index_2 ("0.0005, 0.0012, 0.0029, 0.0071, 0.0172, 0.0416, 0.1007");
                    values ("0.05000, 0.05010, 0.05020, 0.05030, 0.05040, 0.05050, 0.05060", \
                            "0.05100, 0.05110, 0.05120, 0.05130, 0.05140, 0.05150, 0.05160", \
                            "0.05200, 0.05210, 0.05220, 0.05230, 0.05240, 0.05250, 0.05260", \
                            "0.05300, 0.05310, 0.05320, 0.21000, 0.05340, 0.05350, 0.05360", \
                            "0.05400, 0.05410, 0.05420, 0.05430, 0.05440, 0.05450, 0.05460", \
                            "0.05500, 0.05510, 0.05520, 0.05530, 0.05540, 0.05550, 0.05560", \
                            "0.05600, 0.05610, 0.05620, 0.05630, 0.05640, 0.05650, 0.05660");
                }
            }
        }
    }
}
