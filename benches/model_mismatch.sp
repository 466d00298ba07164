HOWL model: offset spread of 120 detector and baseband copies
* ----------------------------------------------------------------------------
* model_mismatch.sp  Chain offsets of detector and baseband copies
* ----------------------------------------------------------------------------

* Every instance draws its own mismatch, in netlist order from the fixed
* seed of the header, so each copy is an independent sample, the same at
* every corner.
.param MC_MM_SWITCH=1

* gain of the bench loops that null stage 2
.param loop_gain = 1000

* ----------------------------------------------------------------------------
* Copies
* ----------------------------------------------------------------------------
* The copies come ahead of every other device, so an edit to the bias
* below leaves their draws alone.
Xdet0    vdd_dut    0  vbp  0  det0    rep0    vdd_dut  0  howl_det
Xdet1    vdd_dut    0  vbp  0  det1    rep1    vdd_dut  0  howl_det
Xdet2    vdd_dut    0  vbp  0  det2    rep2    vdd_dut  0  howl_det
Xdet3    vdd_dut    0  vbp  0  det3    rep3    vdd_dut  0  howl_det
Xdet4    vdd_dut    0  vbp  0  det4    rep4    vdd_dut  0  howl_det
Xdet5    vdd_dut    0  vbp  0  det5    rep5    vdd_dut  0  howl_det
Xdet6    vdd_dut    0  vbp  0  det6    rep6    vdd_dut  0  howl_det
Xdet7    vdd_dut    0  vbp  0  det7    rep7    vdd_dut  0  howl_det
Xdet8    vdd_dut    0  vbp  0  det8    rep8    vdd_dut  0  howl_det
Xdet9    vdd_dut    0  vbp  0  det9    rep9    vdd_dut  0  howl_det
Xdet10   vdd_dut    0  vbp  0  det10   rep10   vdd_dut  0  howl_det
Xdet11   vdd_dut    0  vbp  0  det11   rep11   vdd_dut  0  howl_det
Xdet12   vdd_dut    0  vbp  0  det12   rep12   vdd_dut  0  howl_det
Xdet13   vdd_dut    0  vbp  0  det13   rep13   vdd_dut  0  howl_det
Xdet14   vdd_dut    0  vbp  0  det14   rep14   vdd_dut  0  howl_det
Xdet15   vdd_dut    0  vbp  0  det15   rep15   vdd_dut  0  howl_det
Xdet16   vdd_dut    0  vbp  0  det16   rep16   vdd_dut  0  howl_det
Xdet17   vdd_dut    0  vbp  0  det17   rep17   vdd_dut  0  howl_det
Xdet18   vdd_dut    0  vbp  0  det18   rep18   vdd_dut  0  howl_det
Xdet19   vdd_dut    0  vbp  0  det19   rep19   vdd_dut  0  howl_det
Xdet20   vdd_dut    0  vbp  0  det20   rep20   vdd_dut  0  howl_det
Xdet21   vdd_dut    0  vbp  0  det21   rep21   vdd_dut  0  howl_det
Xdet22   vdd_dut    0  vbp  0  det22   rep22   vdd_dut  0  howl_det
Xdet23   vdd_dut    0  vbp  0  det23   rep23   vdd_dut  0  howl_det
Xdet24   vdd_dut    0  vbp  0  det24   rep24   vdd_dut  0  howl_det
Xdet25   vdd_dut    0  vbp  0  det25   rep25   vdd_dut  0  howl_det
Xdet26   vdd_dut    0  vbp  0  det26   rep26   vdd_dut  0  howl_det
Xdet27   vdd_dut    0  vbp  0  det27   rep27   vdd_dut  0  howl_det
Xdet28   vdd_dut    0  vbp  0  det28   rep28   vdd_dut  0  howl_det
Xdet29   vdd_dut    0  vbp  0  det29   rep29   vdd_dut  0  howl_det
Xdet30   vdd_dut    0  vbp  0  det30   rep30   vdd_dut  0  howl_det
Xdet31   vdd_dut    0  vbp  0  det31   rep31   vdd_dut  0  howl_det
Xdet32   vdd_dut    0  vbp  0  det32   rep32   vdd_dut  0  howl_det
Xdet33   vdd_dut    0  vbp  0  det33   rep33   vdd_dut  0  howl_det
Xdet34   vdd_dut    0  vbp  0  det34   rep34   vdd_dut  0  howl_det
Xdet35   vdd_dut    0  vbp  0  det35   rep35   vdd_dut  0  howl_det
Xdet36   vdd_dut    0  vbp  0  det36   rep36   vdd_dut  0  howl_det
Xdet37   vdd_dut    0  vbp  0  det37   rep37   vdd_dut  0  howl_det
Xdet38   vdd_dut    0  vbp  0  det38   rep38   vdd_dut  0  howl_det
Xdet39   vdd_dut    0  vbp  0  det39   rep39   vdd_dut  0  howl_det
Xdet40   vdd_dut    0  vbp  0  det40   rep40   vdd_dut  0  howl_det
Xdet41   vdd_dut    0  vbp  0  det41   rep41   vdd_dut  0  howl_det
Xdet42   vdd_dut    0  vbp  0  det42   rep42   vdd_dut  0  howl_det
Xdet43   vdd_dut    0  vbp  0  det43   rep43   vdd_dut  0  howl_det
Xdet44   vdd_dut    0  vbp  0  det44   rep44   vdd_dut  0  howl_det
Xdet45   vdd_dut    0  vbp  0  det45   rep45   vdd_dut  0  howl_det
Xdet46   vdd_dut    0  vbp  0  det46   rep46   vdd_dut  0  howl_det
Xdet47   vdd_dut    0  vbp  0  det47   rep47   vdd_dut  0  howl_det
Xdet48   vdd_dut    0  vbp  0  det48   rep48   vdd_dut  0  howl_det
Xdet49   vdd_dut    0  vbp  0  det49   rep49   vdd_dut  0  howl_det
Xdet50   vdd_dut    0  vbp  0  det50   rep50   vdd_dut  0  howl_det
Xdet51   vdd_dut    0  vbp  0  det51   rep51   vdd_dut  0  howl_det
Xdet52   vdd_dut    0  vbp  0  det52   rep52   vdd_dut  0  howl_det
Xdet53   vdd_dut    0  vbp  0  det53   rep53   vdd_dut  0  howl_det
Xdet54   vdd_dut    0  vbp  0  det54   rep54   vdd_dut  0  howl_det
Xdet55   vdd_dut    0  vbp  0  det55   rep55   vdd_dut  0  howl_det
Xdet56   vdd_dut    0  vbp  0  det56   rep56   vdd_dut  0  howl_det
Xdet57   vdd_dut    0  vbp  0  det57   rep57   vdd_dut  0  howl_det
Xdet58   vdd_dut    0  vbp  0  det58   rep58   vdd_dut  0  howl_det
Xdet59   vdd_dut    0  vbp  0  det59   rep59   vdd_dut  0  howl_det
Xdet60   vdd_dut    0  vbp  0  det60   rep60   vdd_dut  0  howl_det
Xdet61   vdd_dut    0  vbp  0  det61   rep61   vdd_dut  0  howl_det
Xdet62   vdd_dut    0  vbp  0  det62   rep62   vdd_dut  0  howl_det
Xdet63   vdd_dut    0  vbp  0  det63   rep63   vdd_dut  0  howl_det
Xdet64   vdd_dut    0  vbp  0  det64   rep64   vdd_dut  0  howl_det
Xdet65   vdd_dut    0  vbp  0  det65   rep65   vdd_dut  0  howl_det
Xdet66   vdd_dut    0  vbp  0  det66   rep66   vdd_dut  0  howl_det
Xdet67   vdd_dut    0  vbp  0  det67   rep67   vdd_dut  0  howl_det
Xdet68   vdd_dut    0  vbp  0  det68   rep68   vdd_dut  0  howl_det
Xdet69   vdd_dut    0  vbp  0  det69   rep69   vdd_dut  0  howl_det
Xdet70   vdd_dut    0  vbp  0  det70   rep70   vdd_dut  0  howl_det
Xdet71   vdd_dut    0  vbp  0  det71   rep71   vdd_dut  0  howl_det
Xdet72   vdd_dut    0  vbp  0  det72   rep72   vdd_dut  0  howl_det
Xdet73   vdd_dut    0  vbp  0  det73   rep73   vdd_dut  0  howl_det
Xdet74   vdd_dut    0  vbp  0  det74   rep74   vdd_dut  0  howl_det
Xdet75   vdd_dut    0  vbp  0  det75   rep75   vdd_dut  0  howl_det
Xdet76   vdd_dut    0  vbp  0  det76   rep76   vdd_dut  0  howl_det
Xdet77   vdd_dut    0  vbp  0  det77   rep77   vdd_dut  0  howl_det
Xdet78   vdd_dut    0  vbp  0  det78   rep78   vdd_dut  0  howl_det
Xdet79   vdd_dut    0  vbp  0  det79   rep79   vdd_dut  0  howl_det
Xdet80   vdd_dut    0  vbp  0  det80   rep80   vdd_dut  0  howl_det
Xdet81   vdd_dut    0  vbp  0  det81   rep81   vdd_dut  0  howl_det
Xdet82   vdd_dut    0  vbp  0  det82   rep82   vdd_dut  0  howl_det
Xdet83   vdd_dut    0  vbp  0  det83   rep83   vdd_dut  0  howl_det
Xdet84   vdd_dut    0  vbp  0  det84   rep84   vdd_dut  0  howl_det
Xdet85   vdd_dut    0  vbp  0  det85   rep85   vdd_dut  0  howl_det
Xdet86   vdd_dut    0  vbp  0  det86   rep86   vdd_dut  0  howl_det
Xdet87   vdd_dut    0  vbp  0  det87   rep87   vdd_dut  0  howl_det
Xdet88   vdd_dut    0  vbp  0  det88   rep88   vdd_dut  0  howl_det
Xdet89   vdd_dut    0  vbp  0  det89   rep89   vdd_dut  0  howl_det
Xdet90   vdd_dut    0  vbp  0  det90   rep90   vdd_dut  0  howl_det
Xdet91   vdd_dut    0  vbp  0  det91   rep91   vdd_dut  0  howl_det
Xdet92   vdd_dut    0  vbp  0  det92   rep92   vdd_dut  0  howl_det
Xdet93   vdd_dut    0  vbp  0  det93   rep93   vdd_dut  0  howl_det
Xdet94   vdd_dut    0  vbp  0  det94   rep94   vdd_dut  0  howl_det
Xdet95   vdd_dut    0  vbp  0  det95   rep95   vdd_dut  0  howl_det
Xdet96   vdd_dut    0  vbp  0  det96   rep96   vdd_dut  0  howl_det
Xdet97   vdd_dut    0  vbp  0  det97   rep97   vdd_dut  0  howl_det
Xdet98   vdd_dut    0  vbp  0  det98   rep98   vdd_dut  0  howl_det
Xdet99   vdd_dut    0  vbp  0  det99   rep99   vdd_dut  0  howl_det
Xdet100  vdd_dut    0  vbp  0  det100  rep100  vdd_dut  0  howl_det
Xdet101  vdd_dut    0  vbp  0  det101  rep101  vdd_dut  0  howl_det
Xdet102  vdd_dut    0  vbp  0  det102  rep102  vdd_dut  0  howl_det
Xdet103  vdd_dut    0  vbp  0  det103  rep103  vdd_dut  0  howl_det
Xdet104  vdd_dut    0  vbp  0  det104  rep104  vdd_dut  0  howl_det
Xdet105  vdd_dut    0  vbp  0  det105  rep105  vdd_dut  0  howl_det
Xdet106  vdd_dut    0  vbp  0  det106  rep106  vdd_dut  0  howl_det
Xdet107  vdd_dut    0  vbp  0  det107  rep107  vdd_dut  0  howl_det
Xdet108  vdd_dut    0  vbp  0  det108  rep108  vdd_dut  0  howl_det
Xdet109  vdd_dut    0  vbp  0  det109  rep109  vdd_dut  0  howl_det
Xdet110  vdd_dut    0  vbp  0  det110  rep110  vdd_dut  0  howl_det
Xdet111  vdd_dut    0  vbp  0  det111  rep111  vdd_dut  0  howl_det
Xdet112  vdd_dut    0  vbp  0  det112  rep112  vdd_dut  0  howl_det
Xdet113  vdd_dut    0  vbp  0  det113  rep113  vdd_dut  0  howl_det
Xdet114  vdd_dut    0  vbp  0  det114  rep114  vdd_dut  0  howl_det
Xdet115  vdd_dut    0  vbp  0  det115  rep115  vdd_dut  0  howl_det
Xdet116  vdd_dut    0  vbp  0  det116  rep116  vdd_dut  0  howl_det
Xdet117  vdd_dut    0  vbp  0  det117  rep117  vdd_dut  0  howl_det
Xdet118  vdd_dut    0  vbp  0  det118  rep118  vdd_dut  0  howl_det
Xdet119  vdd_dut    0  vbp  0  det119  rep119  vdd_dut  0  howl_det

Xbb0     vdd_bench  0  vbn  inp0    inn0    o1p0    o1n0    o2p0    o2n0    howl_bb
Xbb1     vdd_bench  0  vbn  inp1    inn1    o1p1    o1n1    o2p1    o2n1    howl_bb
Xbb2     vdd_bench  0  vbn  inp2    inn2    o1p2    o1n2    o2p2    o2n2    howl_bb
Xbb3     vdd_bench  0  vbn  inp3    inn3    o1p3    o1n3    o2p3    o2n3    howl_bb
Xbb4     vdd_bench  0  vbn  inp4    inn4    o1p4    o1n4    o2p4    o2n4    howl_bb
Xbb5     vdd_bench  0  vbn  inp5    inn5    o1p5    o1n5    o2p5    o2n5    howl_bb
Xbb6     vdd_bench  0  vbn  inp6    inn6    o1p6    o1n6    o2p6    o2n6    howl_bb
Xbb7     vdd_bench  0  vbn  inp7    inn7    o1p7    o1n7    o2p7    o2n7    howl_bb
Xbb8     vdd_bench  0  vbn  inp8    inn8    o1p8    o1n8    o2p8    o2n8    howl_bb
Xbb9     vdd_bench  0  vbn  inp9    inn9    o1p9    o1n9    o2p9    o2n9    howl_bb
Xbb10    vdd_bench  0  vbn  inp10   inn10   o1p10   o1n10   o2p10   o2n10   howl_bb
Xbb11    vdd_bench  0  vbn  inp11   inn11   o1p11   o1n11   o2p11   o2n11   howl_bb
Xbb12    vdd_bench  0  vbn  inp12   inn12   o1p12   o1n12   o2p12   o2n12   howl_bb
Xbb13    vdd_bench  0  vbn  inp13   inn13   o1p13   o1n13   o2p13   o2n13   howl_bb
Xbb14    vdd_bench  0  vbn  inp14   inn14   o1p14   o1n14   o2p14   o2n14   howl_bb
Xbb15    vdd_bench  0  vbn  inp15   inn15   o1p15   o1n15   o2p15   o2n15   howl_bb
Xbb16    vdd_bench  0  vbn  inp16   inn16   o1p16   o1n16   o2p16   o2n16   howl_bb
Xbb17    vdd_bench  0  vbn  inp17   inn17   o1p17   o1n17   o2p17   o2n17   howl_bb
Xbb18    vdd_bench  0  vbn  inp18   inn18   o1p18   o1n18   o2p18   o2n18   howl_bb
Xbb19    vdd_bench  0  vbn  inp19   inn19   o1p19   o1n19   o2p19   o2n19   howl_bb
Xbb20    vdd_bench  0  vbn  inp20   inn20   o1p20   o1n20   o2p20   o2n20   howl_bb
Xbb21    vdd_bench  0  vbn  inp21   inn21   o1p21   o1n21   o2p21   o2n21   howl_bb
Xbb22    vdd_bench  0  vbn  inp22   inn22   o1p22   o1n22   o2p22   o2n22   howl_bb
Xbb23    vdd_bench  0  vbn  inp23   inn23   o1p23   o1n23   o2p23   o2n23   howl_bb
Xbb24    vdd_bench  0  vbn  inp24   inn24   o1p24   o1n24   o2p24   o2n24   howl_bb
Xbb25    vdd_bench  0  vbn  inp25   inn25   o1p25   o1n25   o2p25   o2n25   howl_bb
Xbb26    vdd_bench  0  vbn  inp26   inn26   o1p26   o1n26   o2p26   o2n26   howl_bb
Xbb27    vdd_bench  0  vbn  inp27   inn27   o1p27   o1n27   o2p27   o2n27   howl_bb
Xbb28    vdd_bench  0  vbn  inp28   inn28   o1p28   o1n28   o2p28   o2n28   howl_bb
Xbb29    vdd_bench  0  vbn  inp29   inn29   o1p29   o1n29   o2p29   o2n29   howl_bb
Xbb30    vdd_bench  0  vbn  inp30   inn30   o1p30   o1n30   o2p30   o2n30   howl_bb
Xbb31    vdd_bench  0  vbn  inp31   inn31   o1p31   o1n31   o2p31   o2n31   howl_bb
Xbb32    vdd_bench  0  vbn  inp32   inn32   o1p32   o1n32   o2p32   o2n32   howl_bb
Xbb33    vdd_bench  0  vbn  inp33   inn33   o1p33   o1n33   o2p33   o2n33   howl_bb
Xbb34    vdd_bench  0  vbn  inp34   inn34   o1p34   o1n34   o2p34   o2n34   howl_bb
Xbb35    vdd_bench  0  vbn  inp35   inn35   o1p35   o1n35   o2p35   o2n35   howl_bb
Xbb36    vdd_bench  0  vbn  inp36   inn36   o1p36   o1n36   o2p36   o2n36   howl_bb
Xbb37    vdd_bench  0  vbn  inp37   inn37   o1p37   o1n37   o2p37   o2n37   howl_bb
Xbb38    vdd_bench  0  vbn  inp38   inn38   o1p38   o1n38   o2p38   o2n38   howl_bb
Xbb39    vdd_bench  0  vbn  inp39   inn39   o1p39   o1n39   o2p39   o2n39   howl_bb
Xbb40    vdd_bench  0  vbn  inp40   inn40   o1p40   o1n40   o2p40   o2n40   howl_bb
Xbb41    vdd_bench  0  vbn  inp41   inn41   o1p41   o1n41   o2p41   o2n41   howl_bb
Xbb42    vdd_bench  0  vbn  inp42   inn42   o1p42   o1n42   o2p42   o2n42   howl_bb
Xbb43    vdd_bench  0  vbn  inp43   inn43   o1p43   o1n43   o2p43   o2n43   howl_bb
Xbb44    vdd_bench  0  vbn  inp44   inn44   o1p44   o1n44   o2p44   o2n44   howl_bb
Xbb45    vdd_bench  0  vbn  inp45   inn45   o1p45   o1n45   o2p45   o2n45   howl_bb
Xbb46    vdd_bench  0  vbn  inp46   inn46   o1p46   o1n46   o2p46   o2n46   howl_bb
Xbb47    vdd_bench  0  vbn  inp47   inn47   o1p47   o1n47   o2p47   o2n47   howl_bb
Xbb48    vdd_bench  0  vbn  inp48   inn48   o1p48   o1n48   o2p48   o2n48   howl_bb
Xbb49    vdd_bench  0  vbn  inp49   inn49   o1p49   o1n49   o2p49   o2n49   howl_bb
Xbb50    vdd_bench  0  vbn  inp50   inn50   o1p50   o1n50   o2p50   o2n50   howl_bb
Xbb51    vdd_bench  0  vbn  inp51   inn51   o1p51   o1n51   o2p51   o2n51   howl_bb
Xbb52    vdd_bench  0  vbn  inp52   inn52   o1p52   o1n52   o2p52   o2n52   howl_bb
Xbb53    vdd_bench  0  vbn  inp53   inn53   o1p53   o1n53   o2p53   o2n53   howl_bb
Xbb54    vdd_bench  0  vbn  inp54   inn54   o1p54   o1n54   o2p54   o2n54   howl_bb
Xbb55    vdd_bench  0  vbn  inp55   inn55   o1p55   o1n55   o2p55   o2n55   howl_bb
Xbb56    vdd_bench  0  vbn  inp56   inn56   o1p56   o1n56   o2p56   o2n56   howl_bb
Xbb57    vdd_bench  0  vbn  inp57   inn57   o1p57   o1n57   o2p57   o2n57   howl_bb
Xbb58    vdd_bench  0  vbn  inp58   inn58   o1p58   o1n58   o2p58   o2n58   howl_bb
Xbb59    vdd_bench  0  vbn  inp59   inn59   o1p59   o1n59   o2p59   o2n59   howl_bb
Xbb60    vdd_bench  0  vbn  inp60   inn60   o1p60   o1n60   o2p60   o2n60   howl_bb
Xbb61    vdd_bench  0  vbn  inp61   inn61   o1p61   o1n61   o2p61   o2n61   howl_bb
Xbb62    vdd_bench  0  vbn  inp62   inn62   o1p62   o1n62   o2p62   o2n62   howl_bb
Xbb63    vdd_bench  0  vbn  inp63   inn63   o1p63   o1n63   o2p63   o2n63   howl_bb
Xbb64    vdd_bench  0  vbn  inp64   inn64   o1p64   o1n64   o2p64   o2n64   howl_bb
Xbb65    vdd_bench  0  vbn  inp65   inn65   o1p65   o1n65   o2p65   o2n65   howl_bb
Xbb66    vdd_bench  0  vbn  inp66   inn66   o1p66   o1n66   o2p66   o2n66   howl_bb
Xbb67    vdd_bench  0  vbn  inp67   inn67   o1p67   o1n67   o2p67   o2n67   howl_bb
Xbb68    vdd_bench  0  vbn  inp68   inn68   o1p68   o1n68   o2p68   o2n68   howl_bb
Xbb69    vdd_bench  0  vbn  inp69   inn69   o1p69   o1n69   o2p69   o2n69   howl_bb
Xbb70    vdd_bench  0  vbn  inp70   inn70   o1p70   o1n70   o2p70   o2n70   howl_bb
Xbb71    vdd_bench  0  vbn  inp71   inn71   o1p71   o1n71   o2p71   o2n71   howl_bb
Xbb72    vdd_bench  0  vbn  inp72   inn72   o1p72   o1n72   o2p72   o2n72   howl_bb
Xbb73    vdd_bench  0  vbn  inp73   inn73   o1p73   o1n73   o2p73   o2n73   howl_bb
Xbb74    vdd_bench  0  vbn  inp74   inn74   o1p74   o1n74   o2p74   o2n74   howl_bb
Xbb75    vdd_bench  0  vbn  inp75   inn75   o1p75   o1n75   o2p75   o2n75   howl_bb
Xbb76    vdd_bench  0  vbn  inp76   inn76   o1p76   o1n76   o2p76   o2n76   howl_bb
Xbb77    vdd_bench  0  vbn  inp77   inn77   o1p77   o1n77   o2p77   o2n77   howl_bb
Xbb78    vdd_bench  0  vbn  inp78   inn78   o1p78   o1n78   o2p78   o2n78   howl_bb
Xbb79    vdd_bench  0  vbn  inp79   inn79   o1p79   o1n79   o2p79   o2n79   howl_bb
Xbb80    vdd_bench  0  vbn  inp80   inn80   o1p80   o1n80   o2p80   o2n80   howl_bb
Xbb81    vdd_bench  0  vbn  inp81   inn81   o1p81   o1n81   o2p81   o2n81   howl_bb
Xbb82    vdd_bench  0  vbn  inp82   inn82   o1p82   o1n82   o2p82   o2n82   howl_bb
Xbb83    vdd_bench  0  vbn  inp83   inn83   o1p83   o1n83   o2p83   o2n83   howl_bb
Xbb84    vdd_bench  0  vbn  inp84   inn84   o1p84   o1n84   o2p84   o2n84   howl_bb
Xbb85    vdd_bench  0  vbn  inp85   inn85   o1p85   o1n85   o2p85   o2n85   howl_bb
Xbb86    vdd_bench  0  vbn  inp86   inn86   o1p86   o1n86   o2p86   o2n86   howl_bb
Xbb87    vdd_bench  0  vbn  inp87   inn87   o1p87   o1n87   o2p87   o2n87   howl_bb
Xbb88    vdd_bench  0  vbn  inp88   inn88   o1p88   o1n88   o2p88   o2n88   howl_bb
Xbb89    vdd_bench  0  vbn  inp89   inn89   o1p89   o1n89   o2p89   o2n89   howl_bb
Xbb90    vdd_bench  0  vbn  inp90   inn90   o1p90   o1n90   o2p90   o2n90   howl_bb
Xbb91    vdd_bench  0  vbn  inp91   inn91   o1p91   o1n91   o2p91   o2n91   howl_bb
Xbb92    vdd_bench  0  vbn  inp92   inn92   o1p92   o1n92   o2p92   o2n92   howl_bb
Xbb93    vdd_bench  0  vbn  inp93   inn93   o1p93   o1n93   o2p93   o2n93   howl_bb
Xbb94    vdd_bench  0  vbn  inp94   inn94   o1p94   o1n94   o2p94   o2n94   howl_bb
Xbb95    vdd_bench  0  vbn  inp95   inn95   o1p95   o1n95   o2p95   o2n95   howl_bb
Xbb96    vdd_bench  0  vbn  inp96   inn96   o1p96   o1n96   o2p96   o2n96   howl_bb
Xbb97    vdd_bench  0  vbn  inp97   inn97   o1p97   o1n97   o2p97   o2n97   howl_bb
Xbb98    vdd_bench  0  vbn  inp98   inn98   o1p98   o1n98   o2p98   o2n98   howl_bb
Xbb99    vdd_bench  0  vbn  inp99   inn99   o1p99   o1n99   o2p99   o2n99   howl_bb
Xbb100   vdd_bench  0  vbn  inp100  inn100  o1p100  o1n100  o2p100  o2n100  howl_bb
Xbb101   vdd_bench  0  vbn  inp101  inn101  o1p101  o1n101  o2p101  o2n101  howl_bb
Xbb102   vdd_bench  0  vbn  inp102  inn102  o1p102  o1n102  o2p102  o2n102  howl_bb
Xbb103   vdd_bench  0  vbn  inp103  inn103  o1p103  o1n103  o2p103  o2n103  howl_bb
Xbb104   vdd_bench  0  vbn  inp104  inn104  o1p104  o1n104  o2p104  o2n104  howl_bb
Xbb105   vdd_bench  0  vbn  inp105  inn105  o1p105  o1n105  o2p105  o2n105  howl_bb
Xbb106   vdd_bench  0  vbn  inp106  inn106  o1p106  o1n106  o2p106  o2n106  howl_bb
Xbb107   vdd_bench  0  vbn  inp107  inn107  o1p107  o1n107  o2p107  o2n107  howl_bb
Xbb108   vdd_bench  0  vbn  inp108  inn108  o1p108  o1n108  o2p108  o2n108  howl_bb
Xbb109   vdd_bench  0  vbn  inp109  inn109  o1p109  o1n109  o2p109  o2n109  howl_bb
Xbb110   vdd_bench  0  vbn  inp110  inn110  o1p110  o1n110  o2p110  o2n110  howl_bb
Xbb111   vdd_bench  0  vbn  inp111  inn111  o1p111  o1n111  o2p111  o2n111  howl_bb
Xbb112   vdd_bench  0  vbn  inp112  inn112  o1p112  o1n112  o2p112  o2n112  howl_bb
Xbb113   vdd_bench  0  vbn  inp113  inn113  o1p113  o1n113  o2p113  o2n113  howl_bb
Xbb114   vdd_bench  0  vbn  inp114  inn114  o1p114  o1n114  o2p114  o2n114  howl_bb
Xbb115   vdd_bench  0  vbn  inp115  inn115  o1p115  o1n115  o2p115  o2n115  howl_bb
Xbb116   vdd_bench  0  vbn  inp116  inn116  o1p116  o1n116  o2p116  o2n116  howl_bb
Xbb117   vdd_bench  0  vbn  inp117  inn117  o1p117  o1n117  o2p117  o2n117  howl_bb
Xbb118   vdd_bench  0  vbn  inp118  inn118  o1p118  o1n118  o2p118  o2n118  howl_bb
Xbb119   vdd_bench  0  vbn  inp119  inn119  o1p119  o1n119  o2p119  o2n119  howl_bb

* ----------------------------------------------------------------------------
* Nulling loops
* ----------------------------------------------------------------------------
* Each baseband copy sits on its own detector through an ideal series
* source that the loop sets so that o2p = o2n. That source is then the
* copy's baseband null, and a single operating point reads every copy.
Ep0     inp0    rep0    o2n0    o2p0    {loop_gain/2}
En0     inn0    det0    o2p0    o2n0    {loop_gain/2}
Ep1     inp1    rep1    o2n1    o2p1    {loop_gain/2}
En1     inn1    det1    o2p1    o2n1    {loop_gain/2}
Ep2     inp2    rep2    o2n2    o2p2    {loop_gain/2}
En2     inn2    det2    o2p2    o2n2    {loop_gain/2}
Ep3     inp3    rep3    o2n3    o2p3    {loop_gain/2}
En3     inn3    det3    o2p3    o2n3    {loop_gain/2}
Ep4     inp4    rep4    o2n4    o2p4    {loop_gain/2}
En4     inn4    det4    o2p4    o2n4    {loop_gain/2}
Ep5     inp5    rep5    o2n5    o2p5    {loop_gain/2}
En5     inn5    det5    o2p5    o2n5    {loop_gain/2}
Ep6     inp6    rep6    o2n6    o2p6    {loop_gain/2}
En6     inn6    det6    o2p6    o2n6    {loop_gain/2}
Ep7     inp7    rep7    o2n7    o2p7    {loop_gain/2}
En7     inn7    det7    o2p7    o2n7    {loop_gain/2}
Ep8     inp8    rep8    o2n8    o2p8    {loop_gain/2}
En8     inn8    det8    o2p8    o2n8    {loop_gain/2}
Ep9     inp9    rep9    o2n9    o2p9    {loop_gain/2}
En9     inn9    det9    o2p9    o2n9    {loop_gain/2}
Ep10    inp10   rep10   o2n10   o2p10   {loop_gain/2}
En10    inn10   det10   o2p10   o2n10   {loop_gain/2}
Ep11    inp11   rep11   o2n11   o2p11   {loop_gain/2}
En11    inn11   det11   o2p11   o2n11   {loop_gain/2}
Ep12    inp12   rep12   o2n12   o2p12   {loop_gain/2}
En12    inn12   det12   o2p12   o2n12   {loop_gain/2}
Ep13    inp13   rep13   o2n13   o2p13   {loop_gain/2}
En13    inn13   det13   o2p13   o2n13   {loop_gain/2}
Ep14    inp14   rep14   o2n14   o2p14   {loop_gain/2}
En14    inn14   det14   o2p14   o2n14   {loop_gain/2}
Ep15    inp15   rep15   o2n15   o2p15   {loop_gain/2}
En15    inn15   det15   o2p15   o2n15   {loop_gain/2}
Ep16    inp16   rep16   o2n16   o2p16   {loop_gain/2}
En16    inn16   det16   o2p16   o2n16   {loop_gain/2}
Ep17    inp17   rep17   o2n17   o2p17   {loop_gain/2}
En17    inn17   det17   o2p17   o2n17   {loop_gain/2}
Ep18    inp18   rep18   o2n18   o2p18   {loop_gain/2}
En18    inn18   det18   o2p18   o2n18   {loop_gain/2}
Ep19    inp19   rep19   o2n19   o2p19   {loop_gain/2}
En19    inn19   det19   o2p19   o2n19   {loop_gain/2}
Ep20    inp20   rep20   o2n20   o2p20   {loop_gain/2}
En20    inn20   det20   o2p20   o2n20   {loop_gain/2}
Ep21    inp21   rep21   o2n21   o2p21   {loop_gain/2}
En21    inn21   det21   o2p21   o2n21   {loop_gain/2}
Ep22    inp22   rep22   o2n22   o2p22   {loop_gain/2}
En22    inn22   det22   o2p22   o2n22   {loop_gain/2}
Ep23    inp23   rep23   o2n23   o2p23   {loop_gain/2}
En23    inn23   det23   o2p23   o2n23   {loop_gain/2}
Ep24    inp24   rep24   o2n24   o2p24   {loop_gain/2}
En24    inn24   det24   o2p24   o2n24   {loop_gain/2}
Ep25    inp25   rep25   o2n25   o2p25   {loop_gain/2}
En25    inn25   det25   o2p25   o2n25   {loop_gain/2}
Ep26    inp26   rep26   o2n26   o2p26   {loop_gain/2}
En26    inn26   det26   o2p26   o2n26   {loop_gain/2}
Ep27    inp27   rep27   o2n27   o2p27   {loop_gain/2}
En27    inn27   det27   o2p27   o2n27   {loop_gain/2}
Ep28    inp28   rep28   o2n28   o2p28   {loop_gain/2}
En28    inn28   det28   o2p28   o2n28   {loop_gain/2}
Ep29    inp29   rep29   o2n29   o2p29   {loop_gain/2}
En29    inn29   det29   o2p29   o2n29   {loop_gain/2}
Ep30    inp30   rep30   o2n30   o2p30   {loop_gain/2}
En30    inn30   det30   o2p30   o2n30   {loop_gain/2}
Ep31    inp31   rep31   o2n31   o2p31   {loop_gain/2}
En31    inn31   det31   o2p31   o2n31   {loop_gain/2}
Ep32    inp32   rep32   o2n32   o2p32   {loop_gain/2}
En32    inn32   det32   o2p32   o2n32   {loop_gain/2}
Ep33    inp33   rep33   o2n33   o2p33   {loop_gain/2}
En33    inn33   det33   o2p33   o2n33   {loop_gain/2}
Ep34    inp34   rep34   o2n34   o2p34   {loop_gain/2}
En34    inn34   det34   o2p34   o2n34   {loop_gain/2}
Ep35    inp35   rep35   o2n35   o2p35   {loop_gain/2}
En35    inn35   det35   o2p35   o2n35   {loop_gain/2}
Ep36    inp36   rep36   o2n36   o2p36   {loop_gain/2}
En36    inn36   det36   o2p36   o2n36   {loop_gain/2}
Ep37    inp37   rep37   o2n37   o2p37   {loop_gain/2}
En37    inn37   det37   o2p37   o2n37   {loop_gain/2}
Ep38    inp38   rep38   o2n38   o2p38   {loop_gain/2}
En38    inn38   det38   o2p38   o2n38   {loop_gain/2}
Ep39    inp39   rep39   o2n39   o2p39   {loop_gain/2}
En39    inn39   det39   o2p39   o2n39   {loop_gain/2}
Ep40    inp40   rep40   o2n40   o2p40   {loop_gain/2}
En40    inn40   det40   o2p40   o2n40   {loop_gain/2}
Ep41    inp41   rep41   o2n41   o2p41   {loop_gain/2}
En41    inn41   det41   o2p41   o2n41   {loop_gain/2}
Ep42    inp42   rep42   o2n42   o2p42   {loop_gain/2}
En42    inn42   det42   o2p42   o2n42   {loop_gain/2}
Ep43    inp43   rep43   o2n43   o2p43   {loop_gain/2}
En43    inn43   det43   o2p43   o2n43   {loop_gain/2}
Ep44    inp44   rep44   o2n44   o2p44   {loop_gain/2}
En44    inn44   det44   o2p44   o2n44   {loop_gain/2}
Ep45    inp45   rep45   o2n45   o2p45   {loop_gain/2}
En45    inn45   det45   o2p45   o2n45   {loop_gain/2}
Ep46    inp46   rep46   o2n46   o2p46   {loop_gain/2}
En46    inn46   det46   o2p46   o2n46   {loop_gain/2}
Ep47    inp47   rep47   o2n47   o2p47   {loop_gain/2}
En47    inn47   det47   o2p47   o2n47   {loop_gain/2}
Ep48    inp48   rep48   o2n48   o2p48   {loop_gain/2}
En48    inn48   det48   o2p48   o2n48   {loop_gain/2}
Ep49    inp49   rep49   o2n49   o2p49   {loop_gain/2}
En49    inn49   det49   o2p49   o2n49   {loop_gain/2}
Ep50    inp50   rep50   o2n50   o2p50   {loop_gain/2}
En50    inn50   det50   o2p50   o2n50   {loop_gain/2}
Ep51    inp51   rep51   o2n51   o2p51   {loop_gain/2}
En51    inn51   det51   o2p51   o2n51   {loop_gain/2}
Ep52    inp52   rep52   o2n52   o2p52   {loop_gain/2}
En52    inn52   det52   o2p52   o2n52   {loop_gain/2}
Ep53    inp53   rep53   o2n53   o2p53   {loop_gain/2}
En53    inn53   det53   o2p53   o2n53   {loop_gain/2}
Ep54    inp54   rep54   o2n54   o2p54   {loop_gain/2}
En54    inn54   det54   o2p54   o2n54   {loop_gain/2}
Ep55    inp55   rep55   o2n55   o2p55   {loop_gain/2}
En55    inn55   det55   o2p55   o2n55   {loop_gain/2}
Ep56    inp56   rep56   o2n56   o2p56   {loop_gain/2}
En56    inn56   det56   o2p56   o2n56   {loop_gain/2}
Ep57    inp57   rep57   o2n57   o2p57   {loop_gain/2}
En57    inn57   det57   o2p57   o2n57   {loop_gain/2}
Ep58    inp58   rep58   o2n58   o2p58   {loop_gain/2}
En58    inn58   det58   o2p58   o2n58   {loop_gain/2}
Ep59    inp59   rep59   o2n59   o2p59   {loop_gain/2}
En59    inn59   det59   o2p59   o2n59   {loop_gain/2}
Ep60    inp60   rep60   o2n60   o2p60   {loop_gain/2}
En60    inn60   det60   o2p60   o2n60   {loop_gain/2}
Ep61    inp61   rep61   o2n61   o2p61   {loop_gain/2}
En61    inn61   det61   o2p61   o2n61   {loop_gain/2}
Ep62    inp62   rep62   o2n62   o2p62   {loop_gain/2}
En62    inn62   det62   o2p62   o2n62   {loop_gain/2}
Ep63    inp63   rep63   o2n63   o2p63   {loop_gain/2}
En63    inn63   det63   o2p63   o2n63   {loop_gain/2}
Ep64    inp64   rep64   o2n64   o2p64   {loop_gain/2}
En64    inn64   det64   o2p64   o2n64   {loop_gain/2}
Ep65    inp65   rep65   o2n65   o2p65   {loop_gain/2}
En65    inn65   det65   o2p65   o2n65   {loop_gain/2}
Ep66    inp66   rep66   o2n66   o2p66   {loop_gain/2}
En66    inn66   det66   o2p66   o2n66   {loop_gain/2}
Ep67    inp67   rep67   o2n67   o2p67   {loop_gain/2}
En67    inn67   det67   o2p67   o2n67   {loop_gain/2}
Ep68    inp68   rep68   o2n68   o2p68   {loop_gain/2}
En68    inn68   det68   o2p68   o2n68   {loop_gain/2}
Ep69    inp69   rep69   o2n69   o2p69   {loop_gain/2}
En69    inn69   det69   o2p69   o2n69   {loop_gain/2}
Ep70    inp70   rep70   o2n70   o2p70   {loop_gain/2}
En70    inn70   det70   o2p70   o2n70   {loop_gain/2}
Ep71    inp71   rep71   o2n71   o2p71   {loop_gain/2}
En71    inn71   det71   o2p71   o2n71   {loop_gain/2}
Ep72    inp72   rep72   o2n72   o2p72   {loop_gain/2}
En72    inn72   det72   o2p72   o2n72   {loop_gain/2}
Ep73    inp73   rep73   o2n73   o2p73   {loop_gain/2}
En73    inn73   det73   o2p73   o2n73   {loop_gain/2}
Ep74    inp74   rep74   o2n74   o2p74   {loop_gain/2}
En74    inn74   det74   o2p74   o2n74   {loop_gain/2}
Ep75    inp75   rep75   o2n75   o2p75   {loop_gain/2}
En75    inn75   det75   o2p75   o2n75   {loop_gain/2}
Ep76    inp76   rep76   o2n76   o2p76   {loop_gain/2}
En76    inn76   det76   o2p76   o2n76   {loop_gain/2}
Ep77    inp77   rep77   o2n77   o2p77   {loop_gain/2}
En77    inn77   det77   o2p77   o2n77   {loop_gain/2}
Ep78    inp78   rep78   o2n78   o2p78   {loop_gain/2}
En78    inn78   det78   o2p78   o2n78   {loop_gain/2}
Ep79    inp79   rep79   o2n79   o2p79   {loop_gain/2}
En79    inn79   det79   o2p79   o2n79   {loop_gain/2}
Ep80    inp80   rep80   o2n80   o2p80   {loop_gain/2}
En80    inn80   det80   o2p80   o2n80   {loop_gain/2}
Ep81    inp81   rep81   o2n81   o2p81   {loop_gain/2}
En81    inn81   det81   o2p81   o2n81   {loop_gain/2}
Ep82    inp82   rep82   o2n82   o2p82   {loop_gain/2}
En82    inn82   det82   o2p82   o2n82   {loop_gain/2}
Ep83    inp83   rep83   o2n83   o2p83   {loop_gain/2}
En83    inn83   det83   o2p83   o2n83   {loop_gain/2}
Ep84    inp84   rep84   o2n84   o2p84   {loop_gain/2}
En84    inn84   det84   o2p84   o2n84   {loop_gain/2}
Ep85    inp85   rep85   o2n85   o2p85   {loop_gain/2}
En85    inn85   det85   o2p85   o2n85   {loop_gain/2}
Ep86    inp86   rep86   o2n86   o2p86   {loop_gain/2}
En86    inn86   det86   o2p86   o2n86   {loop_gain/2}
Ep87    inp87   rep87   o2n87   o2p87   {loop_gain/2}
En87    inn87   det87   o2p87   o2n87   {loop_gain/2}
Ep88    inp88   rep88   o2n88   o2p88   {loop_gain/2}
En88    inn88   det88   o2p88   o2n88   {loop_gain/2}
Ep89    inp89   rep89   o2n89   o2p89   {loop_gain/2}
En89    inn89   det89   o2p89   o2n89   {loop_gain/2}
Ep90    inp90   rep90   o2n90   o2p90   {loop_gain/2}
En90    inn90   det90   o2p90   o2n90   {loop_gain/2}
Ep91    inp91   rep91   o2n91   o2p91   {loop_gain/2}
En91    inn91   det91   o2p91   o2n91   {loop_gain/2}
Ep92    inp92   rep92   o2n92   o2p92   {loop_gain/2}
En92    inn92   det92   o2p92   o2n92   {loop_gain/2}
Ep93    inp93   rep93   o2n93   o2p93   {loop_gain/2}
En93    inn93   det93   o2p93   o2n93   {loop_gain/2}
Ep94    inp94   rep94   o2n94   o2p94   {loop_gain/2}
En94    inn94   det94   o2p94   o2n94   {loop_gain/2}
Ep95    inp95   rep95   o2n95   o2p95   {loop_gain/2}
En95    inn95   det95   o2p95   o2n95   {loop_gain/2}
Ep96    inp96   rep96   o2n96   o2p96   {loop_gain/2}
En96    inn96   det96   o2p96   o2n96   {loop_gain/2}
Ep97    inp97   rep97   o2n97   o2p97   {loop_gain/2}
En97    inn97   det97   o2p97   o2n97   {loop_gain/2}
Ep98    inp98   rep98   o2n98   o2p98   {loop_gain/2}
En98    inn98   det98   o2p98   o2n98   {loop_gain/2}
Ep99    inp99   rep99   o2n99   o2p99   {loop_gain/2}
En99    inn99   det99   o2p99   o2n99   {loop_gain/2}
Ep100   inp100  rep100  o2n100  o2p100  {loop_gain/2}
En100   inn100  det100  o2p100  o2n100  {loop_gain/2}
Ep101   inp101  rep101  o2n101  o2p101  {loop_gain/2}
En101   inn101  det101  o2p101  o2n101  {loop_gain/2}
Ep102   inp102  rep102  o2n102  o2p102  {loop_gain/2}
En102   inn102  det102  o2p102  o2n102  {loop_gain/2}
Ep103   inp103  rep103  o2n103  o2p103  {loop_gain/2}
En103   inn103  det103  o2p103  o2n103  {loop_gain/2}
Ep104   inp104  rep104  o2n104  o2p104  {loop_gain/2}
En104   inn104  det104  o2p104  o2n104  {loop_gain/2}
Ep105   inp105  rep105  o2n105  o2p105  {loop_gain/2}
En105   inn105  det105  o2p105  o2n105  {loop_gain/2}
Ep106   inp106  rep106  o2n106  o2p106  {loop_gain/2}
En106   inn106  det106  o2p106  o2n106  {loop_gain/2}
Ep107   inp107  rep107  o2n107  o2p107  {loop_gain/2}
En107   inn107  det107  o2p107  o2n107  {loop_gain/2}
Ep108   inp108  rep108  o2n108  o2p108  {loop_gain/2}
En108   inn108  det108  o2p108  o2n108  {loop_gain/2}
Ep109   inp109  rep109  o2n109  o2p109  {loop_gain/2}
En109   inn109  det109  o2p109  o2n109  {loop_gain/2}
Ep110   inp110  rep110  o2n110  o2p110  {loop_gain/2}
En110   inn110  det110  o2p110  o2n110  {loop_gain/2}
Ep111   inp111  rep111  o2n111  o2p111  {loop_gain/2}
En111   inn111  det111  o2p111  o2n111  {loop_gain/2}
Ep112   inp112  rep112  o2n112  o2p112  {loop_gain/2}
En112   inn112  det112  o2p112  o2n112  {loop_gain/2}
Ep113   inp113  rep113  o2n113  o2p113  {loop_gain/2}
En113   inn113  det113  o2p113  o2n113  {loop_gain/2}
Ep114   inp114  rep114  o2n114  o2p114  {loop_gain/2}
En114   inn114  det114  o2p114  o2n114  {loop_gain/2}
Ep115   inp115  rep115  o2n115  o2p115  {loop_gain/2}
En115   inn115  det115  o2p115  o2n115  {loop_gain/2}
Ep116   inp116  rep116  o2n116  o2p116  {loop_gain/2}
En116   inn116  det116  o2p116  o2n116  {loop_gain/2}
Ep117   inp117  rep117  o2n117  o2p117  {loop_gain/2}
En117   inn117  det117  o2p117  o2n117  {loop_gain/2}
Ep118   inp118  rep118  o2n118  o2p118  {loop_gain/2}
En118   inn118  det118  o2p118  o2n118  {loop_gain/2}
Ep119   inp119  rep119  o2n119  o2p119  {loop_gain/2}
En119   inn119  det119  o2p119  o2n119  {loop_gain/2}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vsupply    vdd_dut    0          {vdd}
Vbench     vdd_bench  0          {vdd}
.include benches/bench_bias.spice

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-6 vntol=1e-9 abstol=1e-13 itl1=1000 klu

op
wrdata mismatch.txt all
.endc

.end
