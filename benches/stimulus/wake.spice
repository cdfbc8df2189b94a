* written by: python3 -m fusref stimulus designs/sar10.toml --bench wake
vs s 0 pwl(
+ 0 0
+ 0.0010020005 0
+ 0.0010020006 {vdd}
+ 0.00100216666667 {vdd}
+ 0.00100216676667 0
+ 0.0010030005 0
+ 0.0010030006 {vdd}
+ 0.00100316666667 {vdd}
+ 0.00100316676667 0
+ 0.0010040005 0
+ 0.0010040006 {vdd}
+ 0.00100416666667 {vdd}
+ 0.00100416676667 0
+ 0.0010050005 0
+ 0.0010050006 {vdd}
+ 0.00100516666667 {vdd}
+ 0.00100516676667 0
+ 0.0010060005 0
+ 0.0010060006 {vdd}
+ 0.00100616666667 {vdd}
+ 0.00100616676667 0
+ 0.0010070005 0
+ 0.0010070006 {vdd}
+ 0.00100716666667 {vdd}
+ 0.00100716676667 0
+ )
vsb sb 0 pwl(
+ 0 {vdd}
+ 0.0010020005 {vdd}
+ 0.0010020006 0
+ 0.00100216666667 0
+ 0.00100216676667 {vdd}
+ 0.0010030005 {vdd}
+ 0.0010030006 0
+ 0.00100316666667 0
+ 0.00100316676667 {vdd}
+ 0.0010040005 {vdd}
+ 0.0010040006 0
+ 0.00100416666667 0
+ 0.00100416676667 {vdd}
+ 0.0010050005 {vdd}
+ 0.0010050006 0
+ 0.00100516666667 0
+ 0.00100516676667 {vdd}
+ 0.0010060005 {vdd}
+ 0.0010060006 0
+ 0.00100616666667 0
+ 0.00100616676667 {vdd}
+ 0.0010070005 {vdd}
+ 0.0010070006 0
+ 0.00100716666667 0
+ 0.00100716676667 {vdd}
+ )
vt t 0 pwl(
+ 0 {vdd}
+ 0.00100216566667 {vdd}
+ 0.00100216576667 0
+ 0.0010030005 0
+ 0.0010030006 {vdd}
+ 0.00100316566667 {vdd}
+ 0.00100316576667 0
+ 0.0010040005 0
+ 0.0010040006 {vdd}
+ 0.00100416566667 {vdd}
+ 0.00100416576667 0
+ 0.0010050005 0
+ 0.0010050006 {vdd}
+ 0.00100516566667 {vdd}
+ 0.00100516576667 0
+ 0.0010060005 0
+ 0.0010060006 {vdd}
+ 0.00100616566667 {vdd}
+ 0.00100616576667 0
+ 0.0010070005 0
+ 0.0010070006 {vdd}
+ 0.00100716566667 {vdd}
+ 0.00100716576667 0
+ )
vrb0 rb0 0 pwl(
+ 0 {vdd}
+ 0.00100291716667 {vdd}
+ 0.00100291726667 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.00100391716667 {vdd}
+ 0.00100391726667 0
+ 0.001004 0
+ 0.0010040001 {vdd}
+ 0.00100491716667 {vdd}
+ 0.00100491726667 0
+ 0.001005 0
+ 0.0010050001 {vdd}
+ 0.00100591716667 {vdd}
+ 0.00100591726667 0
+ 0.001006 0
+ 0.0010060001 {vdd}
+ 0.00100691716667 {vdd}
+ 0.00100691726667 0
+ 0.001007 0
+ 0.0010070001 {vdd}
+ 0.00100791716667 {vdd}
+ 0.00100791726667 0
+ )
vrb1 rb1 0 pwl(
+ 0 {vdd}
+ 0.00100283383333 {vdd}
+ 0.00100283393333 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.00100383383333 {vdd}
+ 0.00100383393333 0
+ 0.00100391666667 0
+ 0.00100391676667 {vdd}
+ 0.00100483383333 {vdd}
+ 0.00100483393333 0
+ 0.00100491666667 0
+ 0.00100491676667 {vdd}
+ 0.00100583383333 {vdd}
+ 0.00100583393333 0
+ 0.001006 0
+ 0.0010060001 {vdd}
+ 0.00100683383333 {vdd}
+ 0.00100683393333 0
+ 0.001007 0
+ 0.0010070001 {vdd}
+ 0.00100783383333 {vdd}
+ 0.00100783393333 0
+ 0.00100791666667 0
+ 0.00100791676667 {vdd}
+ )
vrb2 rb2 0 pwl(
+ 0 {vdd}
+ 0.0010027505 {vdd}
+ 0.0010027506 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.0010037505 {vdd}
+ 0.0010037506 0
+ 0.00100383333333 0
+ 0.00100383343333 {vdd}
+ 0.0010047505 {vdd}
+ 0.0010047506 0
+ 0.00100483333333 0
+ 0.00100483343333 {vdd}
+ 0.0010057505 {vdd}
+ 0.0010057506 0
+ 0.00100583333333 0
+ 0.00100583343333 {vdd}
+ 0.0010067505 {vdd}
+ 0.0010067506 0
+ 0.00100683333333 0
+ 0.00100683343333 {vdd}
+ 0.0010077505 {vdd}
+ 0.0010077506 0
+ )
vrb3 rb3 0 pwl(
+ 0 {vdd}
+ 0.00100266716667 {vdd}
+ 0.00100266726667 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.00100366716667 {vdd}
+ 0.00100366726667 0
+ 0.00100375 0
+ 0.0010037501 {vdd}
+ 0.00100466716667 {vdd}
+ 0.00100466726667 0
+ 0.00100475 0
+ 0.0010047501 {vdd}
+ 0.00100566716667 {vdd}
+ 0.00100566726667 0
+ 0.00100575 0
+ 0.0010057501 {vdd}
+ 0.00100666716667 {vdd}
+ 0.00100666726667 0
+ 0.00100675 0
+ 0.0010067501 {vdd}
+ 0.00100766716667 {vdd}
+ 0.00100766726667 0
+ 0.00100775 0
+ 0.0010077501 {vdd}
+ )
vrb4 rb4 0 pwl(
+ 0 {vdd}
+ 0.00100258383333 {vdd}
+ 0.00100258393333 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.00100358383333 {vdd}
+ 0.00100358393333 0
+ 0.00100366666667 0
+ 0.00100366676667 {vdd}
+ 0.00100458383333 {vdd}
+ 0.00100458393333 0
+ 0.00100466666667 0
+ 0.00100466676667 {vdd}
+ 0.00100558383333 {vdd}
+ 0.00100558393333 0
+ 0.00100566666667 0
+ 0.00100566676667 {vdd}
+ 0.00100658383333 {vdd}
+ 0.00100658393333 0
+ 0.00100666666667 0
+ 0.00100666676667 {vdd}
+ 0.00100758383333 {vdd}
+ 0.00100758393333 0
+ 0.00100766666667 0
+ 0.00100766676667 {vdd}
+ )
vrb5 rb5 0 pwl(
+ 0 {vdd}
+ 0.0010025005 {vdd}
+ 0.0010025006 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.0010035005 {vdd}
+ 0.0010035006 0
+ 0.00100358333333 0
+ 0.00100358343333 {vdd}
+ 0.0010045005 {vdd}
+ 0.0010045006 0
+ 0.00100458333333 0
+ 0.00100458343333 {vdd}
+ 0.0010055005 {vdd}
+ 0.0010055006 0
+ 0.00100558333333 0
+ 0.00100558343333 {vdd}
+ 0.0010065005 {vdd}
+ 0.0010065006 0
+ 0.00100658333333 0
+ 0.00100658343333 {vdd}
+ 0.0010075005 {vdd}
+ 0.0010075006 0
+ 0.00100758333333 0
+ 0.00100758343333 {vdd}
+ )
vrb6 rb6 0 pwl(
+ 0 {vdd}
+ 0.00100241716667 {vdd}
+ 0.00100241726667 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.00100341716667 {vdd}
+ 0.00100341726667 0
+ 0.0010035 0
+ 0.0010035001 {vdd}
+ 0.00100441716667 {vdd}
+ 0.00100441726667 0
+ 0.0010045 0
+ 0.0010045001 {vdd}
+ 0.00100541716667 {vdd}
+ 0.00100541726667 0
+ 0.0010055 0
+ 0.0010055001 {vdd}
+ 0.00100641716667 {vdd}
+ 0.00100641726667 0
+ 0.0010065 0
+ 0.0010065001 {vdd}
+ 0.00100741716667 {vdd}
+ 0.00100741726667 0
+ 0.0010075 0
+ 0.0010075001 {vdd}
+ )
vrb7 rb7 0 pwl(
+ 0 {vdd}
+ 0.00100233383333 {vdd}
+ 0.00100233393333 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.00100333383333 {vdd}
+ 0.00100333393333 0
+ 0.00100341666667 0
+ 0.00100341676667 {vdd}
+ 0.00100433383333 {vdd}
+ 0.00100433393333 0
+ 0.00100441666667 0
+ 0.00100441676667 {vdd}
+ 0.00100533383333 {vdd}
+ 0.00100533393333 0
+ 0.00100541666667 0
+ 0.00100541676667 {vdd}
+ 0.00100633383333 {vdd}
+ 0.00100633393333 0
+ 0.00100641666667 0
+ 0.00100641676667 {vdd}
+ 0.00100733383333 {vdd}
+ 0.00100733393333 0
+ 0.00100741666667 0
+ 0.00100741676667 {vdd}
+ )
vrb8 rb8 0 pwl(
+ 0 {vdd}
+ 0.0010022505 {vdd}
+ 0.0010022506 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.0010032505 {vdd}
+ 0.0010032506 0
+ 0.00100333333333 0
+ 0.00100333343333 {vdd}
+ 0.0010042505 {vdd}
+ 0.0010042506 0
+ 0.00100433333333 0
+ 0.00100433343333 {vdd}
+ 0.0010052505 {vdd}
+ 0.0010052506 0
+ 0.00100533333333 0
+ 0.00100533343333 {vdd}
+ 0.0010062505 {vdd}
+ 0.0010062506 0
+ 0.00100633333333 0
+ 0.00100633343333 {vdd}
+ 0.0010072505 {vdd}
+ 0.0010072506 0
+ 0.00100733333333 0
+ 0.00100733343333 {vdd}
+ )
vrb9 rb9 0 pwl(
+ 0 {vdd}
+ 0.00100216716667 {vdd}
+ 0.00100216726667 0
+ 0.001003 0
+ 0.0010030001 {vdd}
+ 0.00100316716667 {vdd}
+ 0.00100316726667 0
+ 0.00100325 0
+ 0.0010032501 {vdd}
+ 0.00100416716667 {vdd}
+ 0.00100416726667 0
+ 0.00100425 0
+ 0.0010042501 {vdd}
+ 0.00100516716667 {vdd}
+ 0.00100516726667 0
+ 0.00100525 0
+ 0.0010052501 {vdd}
+ 0.00100616716667 {vdd}
+ 0.00100616726667 0
+ 0.00100625 0
+ 0.0010062501 {vdd}
+ 0.00100716716667 {vdd}
+ 0.00100716726667 0
+ 0.00100725 0
+ 0.0010072501 {vdd}
+ )
vg0 g0 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100291666667 {vdd}
+ 0.00100291676667 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100391666667 {vdd}
+ 0.00100391676667 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100491666667 {vdd}
+ 0.00100491676667 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100591666667 {vdd}
+ 0.00100591676667 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100691666667 {vdd}
+ 0.00100691676667 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100791666667 {vdd}
+ 0.00100791676667 0
+ )
vg1 g1 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100283333333 {vdd}
+ 0.00100283343333 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100383333333 {vdd}
+ 0.00100383343333 0
+ 0.00100391716667 0
+ 0.00100391726667 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100483333333 {vdd}
+ 0.00100483343333 0
+ 0.00100491716667 0
+ 0.00100491726667 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100583333333 {vdd}
+ 0.00100583343333 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100683333333 {vdd}
+ 0.00100683343333 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100783333333 {vdd}
+ 0.00100783343333 0
+ 0.00100791716667 0
+ 0.00100791726667 {vdd}
+ )
vg2 g2 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100275 {vdd}
+ 0.0010027501 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100375 {vdd}
+ 0.0010037501 0
+ 0.00100383383333 0
+ 0.00100383393333 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100475 {vdd}
+ 0.0010047501 0
+ 0.00100483383333 0
+ 0.00100483393333 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100575 {vdd}
+ 0.0010057501 0
+ 0.00100583383333 0
+ 0.00100583393333 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100675 {vdd}
+ 0.0010067501 0
+ 0.00100683383333 0
+ 0.00100683393333 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100775 {vdd}
+ 0.0010077501 0
+ )
vg3 g3 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100266666667 {vdd}
+ 0.00100266676667 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100366666667 {vdd}
+ 0.00100366676667 0
+ 0.0010037505 0
+ 0.0010037506 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100466666667 {vdd}
+ 0.00100466676667 0
+ 0.0010047505 0
+ 0.0010047506 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100566666667 {vdd}
+ 0.00100566676667 0
+ 0.0010057505 0
+ 0.0010057506 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100666666667 {vdd}
+ 0.00100666676667 0
+ 0.0010067505 0
+ 0.0010067506 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100766666667 {vdd}
+ 0.00100766676667 0
+ 0.0010077505 0
+ 0.0010077506 {vdd}
+ )
vg4 g4 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100258333333 {vdd}
+ 0.00100258343333 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100358333333 {vdd}
+ 0.00100358343333 0
+ 0.00100366716667 0
+ 0.00100366726667 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100458333333 {vdd}
+ 0.00100458343333 0
+ 0.00100466716667 0
+ 0.00100466726667 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100558333333 {vdd}
+ 0.00100558343333 0
+ 0.00100566716667 0
+ 0.00100566726667 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100658333333 {vdd}
+ 0.00100658343333 0
+ 0.00100666716667 0
+ 0.00100666726667 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100758333333 {vdd}
+ 0.00100758343333 0
+ 0.00100766716667 0
+ 0.00100766726667 {vdd}
+ )
vg5 g5 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.0010025 {vdd}
+ 0.0010025001 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.0010035 {vdd}
+ 0.0010035001 0
+ 0.00100358383333 0
+ 0.00100358393333 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.0010045 {vdd}
+ 0.0010045001 0
+ 0.00100458383333 0
+ 0.00100458393333 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.0010055 {vdd}
+ 0.0010055001 0
+ 0.00100558383333 0
+ 0.00100558393333 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.0010065 {vdd}
+ 0.0010065001 0
+ 0.00100658383333 0
+ 0.00100658393333 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.0010075 {vdd}
+ 0.0010075001 0
+ 0.00100758383333 0
+ 0.00100758393333 {vdd}
+ )
vg6 g6 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100241666667 {vdd}
+ 0.00100241676667 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100341666667 {vdd}
+ 0.00100341676667 0
+ 0.0010035005 0
+ 0.0010035006 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100441666667 {vdd}
+ 0.00100441676667 0
+ 0.0010045005 0
+ 0.0010045006 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100541666667 {vdd}
+ 0.00100541676667 0
+ 0.0010055005 0
+ 0.0010055006 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100641666667 {vdd}
+ 0.00100641676667 0
+ 0.0010065005 0
+ 0.0010065006 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100741666667 {vdd}
+ 0.00100741676667 0
+ 0.0010075005 0
+ 0.0010075006 {vdd}
+ )
vg7 g7 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100233333333 {vdd}
+ 0.00100233343333 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100333333333 {vdd}
+ 0.00100333343333 0
+ 0.00100341716667 0
+ 0.00100341726667 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100433333333 {vdd}
+ 0.00100433343333 0
+ 0.00100441716667 0
+ 0.00100441726667 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100533333333 {vdd}
+ 0.00100533343333 0
+ 0.00100541716667 0
+ 0.00100541726667 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100633333333 {vdd}
+ 0.00100633343333 0
+ 0.00100641716667 0
+ 0.00100641726667 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100733333333 {vdd}
+ 0.00100733343333 0
+ 0.00100741716667 0
+ 0.00100741726667 {vdd}
+ )
vg8 g8 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.00100225 {vdd}
+ 0.0010022501 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.00100325 {vdd}
+ 0.0010032501 0
+ 0.00100333383333 0
+ 0.00100333393333 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.00100425 {vdd}
+ 0.0010042501 0
+ 0.00100433383333 0
+ 0.00100433393333 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.00100525 {vdd}
+ 0.0010052501 0
+ 0.00100533383333 0
+ 0.00100533393333 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.00100625 {vdd}
+ 0.0010062501 0
+ 0.00100633383333 0
+ 0.00100633393333 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ 0.00100725 {vdd}
+ 0.0010072501 0
+ 0.00100733383333 0
+ 0.00100733393333 {vdd}
+ )
vg9 g9 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.0010032505 0
+ 0.0010032506 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.0010042505 0
+ 0.0010042506 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.0010052505 0
+ 0.0010052506 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.0010062505 0
+ 0.0010062506 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.0010072505 0
+ 0.0010072506 {vdd}
+ )
vgt gt 0 pwl(
+ 0 {vdd}
+ 0.001002 {vdd}
+ 0.0010020001 0
+ 0.00100216716667 0
+ 0.00100216726667 {vdd}
+ 0.001003 {vdd}
+ 0.0010030001 0
+ 0.00100316716667 0
+ 0.00100316726667 {vdd}
+ 0.001004 {vdd}
+ 0.0010040001 0
+ 0.00100416716667 0
+ 0.00100416726667 {vdd}
+ 0.001005 {vdd}
+ 0.0010050001 0
+ 0.00100516716667 0
+ 0.00100516726667 {vdd}
+ 0.001006 {vdd}
+ 0.0010060001 0
+ 0.00100616716667 0
+ 0.00100616726667 {vdd}
+ 0.001007 {vdd}
+ 0.0010070001 0
+ 0.00100716716667 0
+ 0.00100716726667 {vdd}
+ )
ven en 0 pwl(
+ 0 {vdd}
+ 2e-06 {vdd}
+ 2.0001e-06 0
+ 0.001002 0
+ 0.0010020001 {vdd}
+ )
vforce force 0 pwl(
+ 0 0
+ 0.000982 0
+ 0.0009820001 {vdd}
+ 0.001001999 {vdd}
+ 0.0010019991 0
+ )
vvin vin 0 pwl(
+ 0 0.99951171875
+ 0.00100217666667 0.99951171875
+ 0.00100217676667 0.00048828125
+ 0.00100317666667 0.00048828125
+ 0.00100317676667 0.00146484375
+ 0.00100417666667 0.00146484375
+ 0.00100417676667 0.00244140625
+ 0.00100517666667 0.00244140625
+ 0.00100517676667 0.00341796875
+ 0.00100617666667 0.00341796875
+ 0.00100617676667 0.00439453125
+ )
