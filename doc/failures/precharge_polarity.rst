Precharge held off outside reads
================================

In a hand run of the macro (deck not kept in the project) every RBL sat near 0.2 V between reads and the first read of column 0 returned 1.
The precharge gate PCB was taken from the active-low outputs of the precharge column decoder, so the PMOS was off except while its column was read.
PCB now comes from the decoder's active-high outputs (selected column AND read phase), so the precharge is released only during its own column's read phase.
