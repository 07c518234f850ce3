* Crold range divider and comparator trip points

* Supply, with everything on VIN as on chip
* Each segment ramps VIN through one threshold, 1 mV a check of its tap
* from 12 mV before it to 12 mV after, behind two checks at the start. VIN
* steps to a new segment 20 ns after its first tap change. The tail holds
* 1.98 V for the divider current.
vin vin 0 pwl(0n 1.673 635.5n 1.673 636.5n 1.674 835.5n 1.674 836.5n 1.675 1035.5n 1.675 1036.5n 1.676 1235.5n 1.676 1236.5n 1.677 1435.5n 1.677 1436.5n 1.678 1635.5n 1.678 1636.5n 1.679 1835.5n 1.679 1836.5n 1.680 2035.5n 1.680 2036.5n 1.681 2235.5n 1.681 2236.5n 1.682 2435.5n 1.682 2436.5n 1.683 2635.5n 1.683 2636.5n 1.684 2835.5n 1.684 2836.5n 1.685 3035.5n 1.685 3036.5n 1.686 3235.5n 1.686 3236.5n 1.687 3435.5n 1.687 3436.5n 1.688 3635.5n 1.688 3636.5n 1.689 3835.5n 1.689 3836.5n 1.690 4035.5n 1.690 4036.5n 1.691 4235.5n 1.691 4236.5n 1.692 4435.5n 1.692 4436.5n 1.693 4635.5n 1.693 4636.5n 1.694 4835.5n 1.694 4836.5n 1.695 5035.5n 1.695 5036.5n 1.696 5235.5n 1.696 5236.5n 1.697
+ 5435.5n 1.697 5436.5n 1.687 6635.5n 1.687 6636.5n 1.686 7035.5n 1.686 7036.5n 1.685 7435.5n 1.685 7436.5n 1.684 7835.5n 1.684 7836.5n 1.683 8235.5n 1.683 8236.5n 1.682 8635.5n 1.682 8636.5n 1.681 9035.5n 1.681 9036.5n 1.680 9435.5n 1.680 9436.5n 1.679 9835.5n 1.679 9836.5n 1.678 10235.5n 1.678 10236.5n 1.677 10635.5n 1.677 10636.5n 1.676 11035.5n 1.676 11036.5n 1.675 11435.5n 1.675 11436.5n 1.674 11835.5n 1.674 11836.5n 1.673 12235.5n 1.673 12236.5n 1.672 12635.5n 1.672 12636.5n 1.671 13035.5n 1.671 13036.5n 1.670 13435.5n 1.670 13436.5n 1.669 13835.5n 1.669 13836.5n 1.668 14235.5n 1.668 14236.5n 1.667 14635.5n 1.667 14636.5n 1.666 15035.5n 1.666 15036.5n 1.665 15435.5n 1.665 15436.5n 1.664 15835.5n 1.664 15836.5n 1.663
+ 16235.5n 1.663 16236.5n 1.718 17435.5n 1.718 17436.5n 1.719 17835.5n 1.719 17836.5n 1.720 18235.5n 1.720 18236.5n 1.721 18635.5n 1.721 18636.5n 1.722 19035.5n 1.722 19036.5n 1.723 19435.5n 1.723 19436.5n 1.724 19835.5n 1.724 19836.5n 1.725 20235.5n 1.725 20236.5n 1.726 20635.5n 1.726 20636.5n 1.727 21035.5n 1.727 21036.5n 1.728 21435.5n 1.728 21436.5n 1.729 21835.5n 1.729 21836.5n 1.730 22235.5n 1.730 22236.5n 1.731 22635.5n 1.731 22636.5n 1.732 23035.5n 1.732 23036.5n 1.733 23435.5n 1.733 23436.5n 1.734 23835.5n 1.734 23836.5n 1.735 24235.5n 1.735 24236.5n 1.736 24635.5n 1.736 24636.5n 1.737 25035.5n 1.737 25036.5n 1.738 25435.5n 1.738 25436.5n 1.739 25835.5n 1.739 25836.5n 1.740 26235.5n 1.740 26236.5n 1.741 26635.5n 1.741 26636.5n 1.742
+ 27035.5n 1.742 27036.5n 1.732 28235.5n 1.732 28236.5n 1.731 28635.5n 1.731 28636.5n 1.730 29035.5n 1.730 29036.5n 1.729 29435.5n 1.729 29436.5n 1.728 29835.5n 1.728 29836.5n 1.727 30235.5n 1.727 30236.5n 1.726 30635.5n 1.726 30636.5n 1.725 31035.5n 1.725 31036.5n 1.724 31435.5n 1.724 31436.5n 1.723 31835.5n 1.723 31836.5n 1.722 32235.5n 1.722 32236.5n 1.721 32635.5n 1.721 32636.5n 1.720 33035.5n 1.720 33036.5n 1.719 33435.5n 1.719 33436.5n 1.718 33835.5n 1.718 33836.5n 1.717 34235.5n 1.717 34236.5n 1.716 34635.5n 1.716 34636.5n 1.715 35035.5n 1.715 35036.5n 1.714 35435.5n 1.714 35436.5n 1.713 35835.5n 1.713 35836.5n 1.712 36235.5n 1.712 36236.5n 1.711 36635.5n 1.711 36636.5n 1.710 37035.5n 1.710 37036.5n 1.709 37435.5n 1.709 37436.5n 1.708
+ 37835.5n 1.708 37836.5n 1.778 39035.5n 1.778 39036.5n 1.779 39435.5n 1.779 39436.5n 1.780 39835.5n 1.780 39836.5n 1.781 40235.5n 1.781 40236.5n 1.782 40635.5n 1.782 40636.5n 1.783 41035.5n 1.783 41036.5n 1.784 41435.5n 1.784 41436.5n 1.785 41835.5n 1.785 41836.5n 1.786 42235.5n 1.786 42236.5n 1.787 42635.5n 1.787 42636.5n 1.788 43035.5n 1.788 43036.5n 1.789 43435.5n 1.789 43436.5n 1.790 43835.5n 1.790 43836.5n 1.791 44235.5n 1.791 44236.5n 1.792 44635.5n 1.792 44636.5n 1.793 45035.5n 1.793 45036.5n 1.794 45435.5n 1.794 45436.5n 1.795 45835.5n 1.795 45836.5n 1.796 46235.5n 1.796 46236.5n 1.797 46635.5n 1.797 46636.5n 1.798 47035.5n 1.798 47036.5n 1.799 47435.5n 1.799 47436.5n 1.800 47835.5n 1.800 47836.5n 1.801 48235.5n 1.801 48236.5n 1.802
+ 48635.5n 1.802 48636.5n 1.792 49835.5n 1.792 49836.5n 1.791 50235.5n 1.791 50236.5n 1.790 50635.5n 1.790 50636.5n 1.789 51035.5n 1.789 51036.5n 1.788 51435.5n 1.788 51436.5n 1.787 51835.5n 1.787 51836.5n 1.786 52235.5n 1.786 52236.5n 1.785 52635.5n 1.785 52636.5n 1.784 53035.5n 1.784 53036.5n 1.783 53435.5n 1.783 53436.5n 1.782 53835.5n 1.782 53836.5n 1.781 54235.5n 1.781 54236.5n 1.780 54635.5n 1.780 54636.5n 1.779 55035.5n 1.779 55036.5n 1.778 55435.5n 1.778 55436.5n 1.777 55835.5n 1.777 55836.5n 1.776 56235.5n 1.776 56236.5n 1.775 56635.5n 1.775 56636.5n 1.774 57035.5n 1.774 57036.5n 1.773 57435.5n 1.773 57436.5n 1.772 57835.5n 1.772 57836.5n 1.771 58235.5n 1.771 58236.5n 1.770 58635.5n 1.770 58636.5n 1.769 59035.5n 1.769 59036.5n 1.768
+ 59435.5n 1.768 59436.5n 1.853 60635.5n 1.853 60636.5n 1.854 61035.5n 1.854 61036.5n 1.855 61435.5n 1.855 61436.5n 1.856 61835.5n 1.856 61836.5n 1.857 62235.5n 1.857 62236.5n 1.858 62635.5n 1.858 62636.5n 1.859 63035.5n 1.859 63036.5n 1.860 63435.5n 1.860 63436.5n 1.861 63835.5n 1.861 63836.5n 1.862 64235.5n 1.862 64236.5n 1.863 64635.5n 1.863 64636.5n 1.864 65035.5n 1.864 65036.5n 1.865 65435.5n 1.865 65436.5n 1.866 65835.5n 1.866 65836.5n 1.867 66235.5n 1.867 66236.5n 1.868 66635.5n 1.868 66636.5n 1.869 67035.5n 1.869 67036.5n 1.870 67435.5n 1.870 67436.5n 1.871 67835.5n 1.871 67836.5n 1.872 68235.5n 1.872 68236.5n 1.873 68635.5n 1.873 68636.5n 1.874 69035.5n 1.874 69036.5n 1.875 69435.5n 1.875 69436.5n 1.876 69835.5n 1.876 69836.5n 1.877
+ 70235.5n 1.877 70236.5n 1.867 70835.5n 1.867 70836.5n 1.866 71035.5n 1.866 71036.5n 1.865 71235.5n 1.865 71236.5n 1.864 71435.5n 1.864 71436.5n 1.863 71635.5n 1.863 71636.5n 1.862 71835.5n 1.862 71836.5n 1.861 72035.5n 1.861 72036.5n 1.860 72235.5n 1.860 72236.5n 1.859 72435.5n 1.859 72436.5n 1.858 72635.5n 1.858 72636.5n 1.857 72835.5n 1.857 72836.5n 1.856 73035.5n 1.856 73036.5n 1.855 73235.5n 1.855 73236.5n 1.854 73435.5n 1.854 73436.5n 1.853 73635.5n 1.853 73636.5n 1.852 73835.5n 1.852 73836.5n 1.851 74035.5n 1.851 74036.5n 1.850 74235.5n 1.850 74236.5n 1.849 74435.5n 1.849 74436.5n 1.848 74635.5n 1.848 74636.5n 1.847 74835.5n 1.847 74836.5n 1.846 75035.5n 1.846 75036.5n 1.845 75235.5n 1.845 75236.5n 1.844 75435.5n 1.844 75436.5n 1.843
+ 75635.5n 1.843 75636.5n 1.98 76005n 1.98
+ )
vmeter vin vdiv 0

* Clock: 100 MHz CLK through 50 Ohm, GATE opens the kit clock gate once in twenty cycles
vclku clku 0 pulse(0 1 10n 100p 100p 4.9n 10n)
bclk clksrc 0 v = v(vin) * v(clku)
rclk clksrc clk 50
vgateu gateu 0 pulse(0 1 206n 100p 100p 6n 200n)
bgate gatesrc 0 v = v(vin) * v(gateu)
rgate gatesrc gate 50
xgate clk gate 0 0 vin vin clkv sky130_fd_sc_hd__dlclkp_1
cclkv clkv 0 5f

* VREF behind 1 kOhm
vref vrefsrc 0 1.3
rref vrefsrc vref 1k
cvref vref 0 10f

* Segment windows, for the records only
vw1 w1 0 pwl(0n 1 5415.5n 1 5415.6n 0)
vw2 w2 0 pwl(0n 0 5415.5n 0 5415.6n 1 16215.5n 1 16215.6n 0)
vw3 w3 0 pwl(0n 0 16215.5n 0 16215.6n 1 27015.5n 1 27015.6n 0)
vw4 w4 0 pwl(0n 0 27015.5n 0 27015.6n 1 37815.5n 1 37815.6n 0)
vw5 w5 0 pwl(0n 0 37815.5n 0 37815.6n 1 48615.5n 1 48615.6n 0)
vw6 w6 0 pwl(0n 0 48615.5n 0 48615.6n 1 59415.5n 1 59415.6n 0)
vw7 w7 0 pwl(0n 0 59415.5n 0 59415.6n 1 70215.5n 1 70215.6n 0)
vw8 w8 0 pwl(0n 0 70215.5n 0 70215.6n 1)
vtail tail 0 pwl(0n 0 75635.5n 0 75635.6n 1)

* Tap of each check, as the range filter selects it
* Decision k is at 210 ns + 200 ns k, and each select moves 5.5 ns after a
* decision, where the filter's CLKV falling edge moves TAP_N. Codes 0 and 4
* check one tap only (T[1] and T[6]). At codes 1 to 3 the filter
* alternates the rising tap of threshold c with the falling tap of
* threshold c-1 while neither votes to step, so each of those taps is
* ramped with its partner checked in between. The selects are plain PWL
* sources, because selects multiplied from windows and a pulse stopped
* ngspice with a time step too small near 70 us.
vsel0u sel0u 0 pwl(0n 0 5615.5n 0 5615.6n 1 5815.5n 1 5815.6n 0 6015.5n 0 6015.6n 1 6215.5n 1
+ 6215.6n 0 6415.5n 0 6415.6n 1 6615.5n 1 6615.6n 0 6815.5n 0 6815.6n 1 7015.5n 1
+ 7015.6n 0 7215.5n 0 7215.6n 1 7415.5n 1 7415.6n 0 7615.5n 0 7615.6n 1 7815.5n 1
+ 7815.6n 0 8015.5n 0 8015.6n 1 8215.5n 1 8215.6n 0 8415.5n 0 8415.6n 1 8615.5n 1
+ 8615.6n 0 8815.5n 0 8815.6n 1 9015.5n 1 9015.6n 0 9215.5n 0 9215.6n 1 9415.5n 1
+ 9415.6n 0 9615.5n 0 9615.6n 1 9815.5n 1 9815.6n 0 10015.5n 0 10015.6n 1 10215.5n 1
+ 10215.6n 0 10415.5n 0 10415.6n 1 10615.5n 1 10615.6n 0 10815.5n 0 10815.6n 1 11015.5n 1
+ 11015.6n 0 11215.5n 0 11215.6n 1 11415.5n 1 11415.6n 0 11615.5n 0 11615.6n 1 11815.5n 1
+ 11815.6n 0 12015.5n 0 12015.6n 1 12215.5n 1 12215.6n 0 12415.5n 0 12415.6n 1 12615.5n 1
+ 12615.6n 0 12815.5n 0 12815.6n 1 13015.5n 1 13015.6n 0 13215.5n 0 13215.6n 1 13415.5n 1
+ 13415.6n 0 13615.5n 0 13615.6n 1 13815.5n 1 13815.6n 0 14015.5n 0 14015.6n 1 14215.5n 1
+ 14215.6n 0 14415.5n 0 14415.6n 1 14615.5n 1 14615.6n 0 14815.5n 0 14815.6n 1 15015.5n 1
+ 15015.6n 0 15215.5n 0 15215.6n 1 15415.5n 1 15415.6n 0 15615.5n 0 15615.6n 1 15815.5n 1
+ 15815.6n 0 16015.5n 0 16015.6n 1 16415.5n 1 16415.6n 0 16615.5n 0 16615.6n 1 16815.5n 1
+ 16815.6n 0 17015.5n 0 17015.6n 1 17215.5n 1 17215.6n 0 17415.5n 0 17415.6n 1 17615.5n 1
+ 17615.6n 0 17815.5n 0 17815.6n 1 18015.5n 1 18015.6n 0 18215.5n 0 18215.6n 1 18415.5n 1
+ 18415.6n 0 18615.5n 0 18615.6n 1 18815.5n 1 18815.6n 0 19015.5n 0 19015.6n 1 19215.5n 1
+ 19215.6n 0 19415.5n 0 19415.6n 1 19615.5n 1 19615.6n 0 19815.5n 0 19815.6n 1 20015.5n 1
+ 20015.6n 0 20215.5n 0 20215.6n 1 20415.5n 1 20415.6n 0 20615.5n 0 20615.6n 1 20815.5n 1
+ 20815.6n 0 21015.5n 0 21015.6n 1 21215.5n 1 21215.6n 0 21415.5n 0 21415.6n 1 21615.5n 1
+ 21615.6n 0 21815.5n 0 21815.6n 1 22015.5n 1 22015.6n 0 22215.5n 0 22215.6n 1 22415.5n 1
+ 22415.6n 0 22615.5n 0 22615.6n 1 22815.5n 1 22815.6n 0 23015.5n 0 23015.6n 1 23215.5n 1
+ 23215.6n 0 23415.5n 0 23415.6n 1 23615.5n 1 23615.6n 0 23815.5n 0 23815.6n 1 24015.5n 1
+ 24015.6n 0 24215.5n 0 24215.6n 1 24415.5n 1 24415.6n 0 24615.5n 0 24615.6n 1 24815.5n 1
+ 24815.6n 0 25015.5n 0 25015.6n 1 25215.5n 1 25215.6n 0 25415.5n 0 25415.6n 1 25615.5n 1
+ 25615.6n 0 25815.5n 0 25815.6n 1 26015.5n 1 26015.6n 0 26215.5n 0 26215.6n 1 26415.5n 1
+ 26415.6n 0 26615.5n 0 26615.6n 1 26815.5n 1 26815.6n 0
+ )
vsel1u sel1u 0 pwl(0n 1 5415.5n 1 5415.6n 0
+ )
vsel2u sel2u 0 pwl(0n 0 27215.5n 0 27215.6n 1 27415.5n 1 27415.6n 0 27615.5n 0 27615.6n 1 27815.5n 1
+ 27815.6n 0 28015.5n 0 28015.6n 1 28215.5n 1 28215.6n 0 28415.5n 0 28415.6n 1 28615.5n 1
+ 28615.6n 0 28815.5n 0 28815.6n 1 29015.5n 1 29015.6n 0 29215.5n 0 29215.6n 1 29415.5n 1
+ 29415.6n 0 29615.5n 0 29615.6n 1 29815.5n 1 29815.6n 0 30015.5n 0 30015.6n 1 30215.5n 1
+ 30215.6n 0 30415.5n 0 30415.6n 1 30615.5n 1 30615.6n 0 30815.5n 0 30815.6n 1 31015.5n 1
+ 31015.6n 0 31215.5n 0 31215.6n 1 31415.5n 1 31415.6n 0 31615.5n 0 31615.6n 1 31815.5n 1
+ 31815.6n 0 32015.5n 0 32015.6n 1 32215.5n 1 32215.6n 0 32415.5n 0 32415.6n 1 32615.5n 1
+ 32615.6n 0 32815.5n 0 32815.6n 1 33015.5n 1 33015.6n 0 33215.5n 0 33215.6n 1 33415.5n 1
+ 33415.6n 0 33615.5n 0 33615.6n 1 33815.5n 1 33815.6n 0 34015.5n 0 34015.6n 1 34215.5n 1
+ 34215.6n 0 34415.5n 0 34415.6n 1 34615.5n 1 34615.6n 0 34815.5n 0 34815.6n 1 35015.5n 1
+ 35015.6n 0 35215.5n 0 35215.6n 1 35415.5n 1 35415.6n 0 35615.5n 0 35615.6n 1 35815.5n 1
+ 35815.6n 0 36015.5n 0 36015.6n 1 36215.5n 1 36215.6n 0 36415.5n 0 36415.6n 1 36615.5n 1
+ 36615.6n 0 36815.5n 0 36815.6n 1 37015.5n 1 37015.6n 0 37215.5n 0 37215.6n 1 37415.5n 1
+ 37415.6n 0 37615.5n 0 37615.6n 1 38015.5n 1 38015.6n 0 38215.5n 0 38215.6n 1 38415.5n 1
+ 38415.6n 0 38615.5n 0 38615.6n 1 38815.5n 1 38815.6n 0 39015.5n 0 39015.6n 1 39215.5n 1
+ 39215.6n 0 39415.5n 0 39415.6n 1 39615.5n 1 39615.6n 0 39815.5n 0 39815.6n 1 40015.5n 1
+ 40015.6n 0 40215.5n 0 40215.6n 1 40415.5n 1 40415.6n 0 40615.5n 0 40615.6n 1 40815.5n 1
+ 40815.6n 0 41015.5n 0 41015.6n 1 41215.5n 1 41215.6n 0 41415.5n 0 41415.6n 1 41615.5n 1
+ 41615.6n 0 41815.5n 0 41815.6n 1 42015.5n 1 42015.6n 0 42215.5n 0 42215.6n 1 42415.5n 1
+ 42415.6n 0 42615.5n 0 42615.6n 1 42815.5n 1 42815.6n 0 43015.5n 0 43015.6n 1 43215.5n 1
+ 43215.6n 0 43415.5n 0 43415.6n 1 43615.5n 1 43615.6n 0 43815.5n 0 43815.6n 1 44015.5n 1
+ 44015.6n 0 44215.5n 0 44215.6n 1 44415.5n 1 44415.6n 0 44615.5n 0 44615.6n 1 44815.5n 1
+ 44815.6n 0 45015.5n 0 45015.6n 1 45215.5n 1 45215.6n 0 45415.5n 0 45415.6n 1 45615.5n 1
+ 45615.6n 0 45815.5n 0 45815.6n 1 46015.5n 1 46015.6n 0 46215.5n 0 46215.6n 1 46415.5n 1
+ 46415.6n 0 46615.5n 0 46615.6n 1 46815.5n 1 46815.6n 0 47015.5n 0 47015.6n 1 47215.5n 1
+ 47215.6n 0 47415.5n 0 47415.6n 1 47615.5n 1 47615.6n 0 47815.5n 0 47815.6n 1 48015.5n 1
+ 48015.6n 0 48215.5n 0 48215.6n 1 48415.5n 1 48415.6n 0
+ )
vsel3u sel3u 0 pwl(0n 0 5415.5n 0 5415.6n 1 5615.5n 1 5615.6n 0 5815.5n 0 5815.6n 1 6015.5n 1
+ 6015.6n 0 6215.5n 0 6215.6n 1 6415.5n 1 6415.6n 0 6615.5n 0 6615.6n 1 6815.5n 1
+ 6815.6n 0 7015.5n 0 7015.6n 1 7215.5n 1 7215.6n 0 7415.5n 0 7415.6n 1 7615.5n 1
+ 7615.6n 0 7815.5n 0 7815.6n 1 8015.5n 1 8015.6n 0 8215.5n 0 8215.6n 1 8415.5n 1
+ 8415.6n 0 8615.5n 0 8615.6n 1 8815.5n 1 8815.6n 0 9015.5n 0 9015.6n 1 9215.5n 1
+ 9215.6n 0 9415.5n 0 9415.6n 1 9615.5n 1 9615.6n 0 9815.5n 0 9815.6n 1 10015.5n 1
+ 10015.6n 0 10215.5n 0 10215.6n 1 10415.5n 1 10415.6n 0 10615.5n 0 10615.6n 1 10815.5n 1
+ 10815.6n 0 11015.5n 0 11015.6n 1 11215.5n 1 11215.6n 0 11415.5n 0 11415.6n 1 11615.5n 1
+ 11615.6n 0 11815.5n 0 11815.6n 1 12015.5n 1 12015.6n 0 12215.5n 0 12215.6n 1 12415.5n 1
+ 12415.6n 0 12615.5n 0 12615.6n 1 12815.5n 1 12815.6n 0 13015.5n 0 13015.6n 1 13215.5n 1
+ 13215.6n 0 13415.5n 0 13415.6n 1 13615.5n 1 13615.6n 0 13815.5n 0 13815.6n 1 14015.5n 1
+ 14015.6n 0 14215.5n 0 14215.6n 1 14415.5n 1 14415.6n 0 14615.5n 0 14615.6n 1 14815.5n 1
+ 14815.6n 0 15015.5n 0 15015.6n 1 15215.5n 1 15215.6n 0 15415.5n 0 15415.6n 1 15615.5n 1
+ 15615.6n 0 15815.5n 0 15815.6n 1 16015.5n 1 16015.6n 0 16415.5n 0 16415.6n 1 16615.5n 1
+ 16615.6n 0 16815.5n 0 16815.6n 1 17015.5n 1 17015.6n 0 17215.5n 0 17215.6n 1 17415.5n 1
+ 17415.6n 0 17615.5n 0 17615.6n 1 17815.5n 1 17815.6n 0 18015.5n 0 18015.6n 1 18215.5n 1
+ 18215.6n 0 18415.5n 0 18415.6n 1 18615.5n 1 18615.6n 0 18815.5n 0 18815.6n 1 19015.5n 1
+ 19015.6n 0 19215.5n 0 19215.6n 1 19415.5n 1 19415.6n 0 19615.5n 0 19615.6n 1 19815.5n 1
+ 19815.6n 0 20015.5n 0 20015.6n 1 20215.5n 1 20215.6n 0 20415.5n 0 20415.6n 1 20615.5n 1
+ 20615.6n 0 20815.5n 0 20815.6n 1 21015.5n 1 21015.6n 0 21215.5n 0 21215.6n 1 21415.5n 1
+ 21415.6n 0 21615.5n 0 21615.6n 1 21815.5n 1 21815.6n 0 22015.5n 0 22015.6n 1 22215.5n 1
+ 22215.6n 0 22415.5n 0 22415.6n 1 22615.5n 1 22615.6n 0 22815.5n 0 22815.6n 1 23015.5n 1
+ 23015.6n 0 23215.5n 0 23215.6n 1 23415.5n 1 23415.6n 0 23615.5n 0 23615.6n 1 23815.5n 1
+ 23815.6n 0 24015.5n 0 24015.6n 1 24215.5n 1 24215.6n 0 24415.5n 0 24415.6n 1 24615.5n 1
+ 24615.6n 0 24815.5n 0 24815.6n 1 25015.5n 1 25015.6n 0 25215.5n 0 25215.6n 1 25415.5n 1
+ 25415.6n 0 25615.5n 0 25615.6n 1 25815.5n 1 25815.6n 0 26015.5n 0 26015.6n 1 26215.5n 1
+ 26215.6n 0 26415.5n 0 26415.6n 1 26615.5n 1 26615.6n 0 26815.5n 0 26815.6n 1 27015.5n 1
+ 27015.6n 0
+ )
vsel4u sel4u 0 pwl(0n 0 48815.5n 0 48815.6n 1 49015.5n 1 49015.6n 0 49215.5n 0 49215.6n 1 49415.5n 1
+ 49415.6n 0 49615.5n 0 49615.6n 1 49815.5n 1 49815.6n 0 50015.5n 0 50015.6n 1 50215.5n 1
+ 50215.6n 0 50415.5n 0 50415.6n 1 50615.5n 1 50615.6n 0 50815.5n 0 50815.6n 1 51015.5n 1
+ 51015.6n 0 51215.5n 0 51215.6n 1 51415.5n 1 51415.6n 0 51615.5n 0 51615.6n 1 51815.5n 1
+ 51815.6n 0 52015.5n 0 52015.6n 1 52215.5n 1 52215.6n 0 52415.5n 0 52415.6n 1 52615.5n 1
+ 52615.6n 0 52815.5n 0 52815.6n 1 53015.5n 1 53015.6n 0 53215.5n 0 53215.6n 1 53415.5n 1
+ 53415.6n 0 53615.5n 0 53615.6n 1 53815.5n 1 53815.6n 0 54015.5n 0 54015.6n 1 54215.5n 1
+ 54215.6n 0 54415.5n 0 54415.6n 1 54615.5n 1 54615.6n 0 54815.5n 0 54815.6n 1 55015.5n 1
+ 55015.6n 0 55215.5n 0 55215.6n 1 55415.5n 1 55415.6n 0 55615.5n 0 55615.6n 1 55815.5n 1
+ 55815.6n 0 56015.5n 0 56015.6n 1 56215.5n 1 56215.6n 0 56415.5n 0 56415.6n 1 56615.5n 1
+ 56615.6n 0 56815.5n 0 56815.6n 1 57015.5n 1 57015.6n 0 57215.5n 0 57215.6n 1 57415.5n 1
+ 57415.6n 0 57615.5n 0 57615.6n 1 57815.5n 1 57815.6n 0 58015.5n 0 58015.6n 1 58215.5n 1
+ 58215.6n 0 58415.5n 0 58415.6n 1 58615.5n 1 58615.6n 0 58815.5n 0 58815.6n 1 59015.5n 1
+ 59015.6n 0 59215.5n 0 59215.6n 1 59615.5n 1 59615.6n 0 59815.5n 0 59815.6n 1 60015.5n 1
+ 60015.6n 0 60215.5n 0 60215.6n 1 60415.5n 1 60415.6n 0 60615.5n 0 60615.6n 1 60815.5n 1
+ 60815.6n 0 61015.5n 0 61015.6n 1 61215.5n 1 61215.6n 0 61415.5n 0 61415.6n 1 61615.5n 1
+ 61615.6n 0 61815.5n 0 61815.6n 1 62015.5n 1 62015.6n 0 62215.5n 0 62215.6n 1 62415.5n 1
+ 62415.6n 0 62615.5n 0 62615.6n 1 62815.5n 1 62815.6n 0 63015.5n 0 63015.6n 1 63215.5n 1
+ 63215.6n 0 63415.5n 0 63415.6n 1 63615.5n 1 63615.6n 0 63815.5n 0 63815.6n 1 64015.5n 1
+ 64015.6n 0 64215.5n 0 64215.6n 1 64415.5n 1 64415.6n 0 64615.5n 0 64615.6n 1 64815.5n 1
+ 64815.6n 0 65015.5n 0 65015.6n 1 65215.5n 1 65215.6n 0 65415.5n 0 65415.6n 1 65615.5n 1
+ 65615.6n 0 65815.5n 0 65815.6n 1 66015.5n 1 66015.6n 0 66215.5n 0 66215.6n 1 66415.5n 1
+ 66415.6n 0 66615.5n 0 66615.6n 1 66815.5n 1 66815.6n 0 67015.5n 0 67015.6n 1 67215.5n 1
+ 67215.6n 0 67415.5n 0 67415.6n 1 67615.5n 1 67615.6n 0 67815.5n 0 67815.6n 1 68015.5n 1
+ 68015.6n 0 68215.5n 0 68215.6n 1 68415.5n 1 68415.6n 0 68615.5n 0 68615.6n 1 68815.5n 1
+ 68815.6n 0 69015.5n 0 69015.6n 1 69215.5n 1 69215.6n 0 69415.5n 0 69415.6n 1 69615.5n 1
+ 69615.6n 0 69815.5n 0 69815.6n 1 70015.5n 1 70015.6n 0
+ )
vsel5u sel5u 0 pwl(0n 0 27015.5n 0 27015.6n 1 27215.5n 1 27215.6n 0 27415.5n 0 27415.6n 1 27615.5n 1
+ 27615.6n 0 27815.5n 0 27815.6n 1 28015.5n 1 28015.6n 0 28215.5n 0 28215.6n 1 28415.5n 1
+ 28415.6n 0 28615.5n 0 28615.6n 1 28815.5n 1 28815.6n 0 29015.5n 0 29015.6n 1 29215.5n 1
+ 29215.6n 0 29415.5n 0 29415.6n 1 29615.5n 1 29615.6n 0 29815.5n 0 29815.6n 1 30015.5n 1
+ 30015.6n 0 30215.5n 0 30215.6n 1 30415.5n 1 30415.6n 0 30615.5n 0 30615.6n 1 30815.5n 1
+ 30815.6n 0 31015.5n 0 31015.6n 1 31215.5n 1 31215.6n 0 31415.5n 0 31415.6n 1 31615.5n 1
+ 31615.6n 0 31815.5n 0 31815.6n 1 32015.5n 1 32015.6n 0 32215.5n 0 32215.6n 1 32415.5n 1
+ 32415.6n 0 32615.5n 0 32615.6n 1 32815.5n 1 32815.6n 0 33015.5n 0 33015.6n 1 33215.5n 1
+ 33215.6n 0 33415.5n 0 33415.6n 1 33615.5n 1 33615.6n 0 33815.5n 0 33815.6n 1 34015.5n 1
+ 34015.6n 0 34215.5n 0 34215.6n 1 34415.5n 1 34415.6n 0 34615.5n 0 34615.6n 1 34815.5n 1
+ 34815.6n 0 35015.5n 0 35015.6n 1 35215.5n 1 35215.6n 0 35415.5n 0 35415.6n 1 35615.5n 1
+ 35615.6n 0 35815.5n 0 35815.6n 1 36015.5n 1 36015.6n 0 36215.5n 0 36215.6n 1 36415.5n 1
+ 36415.6n 0 36615.5n 0 36615.6n 1 36815.5n 1 36815.6n 0 37015.5n 0 37015.6n 1 37215.5n 1
+ 37215.6n 0 37415.5n 0 37415.6n 1 37615.5n 1 37615.6n 0 38015.5n 0 38015.6n 1 38215.5n 1
+ 38215.6n 0 38415.5n 0 38415.6n 1 38615.5n 1 38615.6n 0 38815.5n 0 38815.6n 1 39015.5n 1
+ 39015.6n 0 39215.5n 0 39215.6n 1 39415.5n 1 39415.6n 0 39615.5n 0 39615.6n 1 39815.5n 1
+ 39815.6n 0 40015.5n 0 40015.6n 1 40215.5n 1 40215.6n 0 40415.5n 0 40415.6n 1 40615.5n 1
+ 40615.6n 0 40815.5n 0 40815.6n 1 41015.5n 1 41015.6n 0 41215.5n 0 41215.6n 1 41415.5n 1
+ 41415.6n 0 41615.5n 0 41615.6n 1 41815.5n 1 41815.6n 0 42015.5n 0 42015.6n 1 42215.5n 1
+ 42215.6n 0 42415.5n 0 42415.6n 1 42615.5n 1 42615.6n 0 42815.5n 0 42815.6n 1 43015.5n 1
+ 43015.6n 0 43215.5n 0 43215.6n 1 43415.5n 1 43415.6n 0 43615.5n 0 43615.6n 1 43815.5n 1
+ 43815.6n 0 44015.5n 0 44015.6n 1 44215.5n 1 44215.6n 0 44415.5n 0 44415.6n 1 44615.5n 1
+ 44615.6n 0 44815.5n 0 44815.6n 1 45015.5n 1 45015.6n 0 45215.5n 0 45215.6n 1 45415.5n 1
+ 45415.6n 0 45615.5n 0 45615.6n 1 45815.5n 1 45815.6n 0 46015.5n 0 46015.6n 1 46215.5n 1
+ 46215.6n 0 46415.5n 0 46415.6n 1 46615.5n 1 46615.6n 0 46815.5n 0 46815.6n 1 47015.5n 1
+ 47015.6n 0 47215.5n 0 47215.6n 1 47415.5n 1 47415.6n 0 47615.5n 0 47615.6n 1 47815.5n 1
+ 47815.6n 0 48015.5n 0 48015.6n 1 48215.5n 1 48215.6n 0 48415.5n 0 48415.6n 1 48615.5n 1
+ 48615.6n 0
+ )
vsel6u sel6u 0 pwl(0n 0 70215.5n 0 70215.6n 1
+ )
vsel7u sel7u 0 pwl(0n 0 48615.5n 0 48615.6n 1 48815.5n 1 48815.6n 0 49015.5n 0 49015.6n 1 49215.5n 1
+ 49215.6n 0 49415.5n 0 49415.6n 1 49615.5n 1 49615.6n 0 49815.5n 0 49815.6n 1 50015.5n 1
+ 50015.6n 0 50215.5n 0 50215.6n 1 50415.5n 1 50415.6n 0 50615.5n 0 50615.6n 1 50815.5n 1
+ 50815.6n 0 51015.5n 0 51015.6n 1 51215.5n 1 51215.6n 0 51415.5n 0 51415.6n 1 51615.5n 1
+ 51615.6n 0 51815.5n 0 51815.6n 1 52015.5n 1 52015.6n 0 52215.5n 0 52215.6n 1 52415.5n 1
+ 52415.6n 0 52615.5n 0 52615.6n 1 52815.5n 1 52815.6n 0 53015.5n 0 53015.6n 1 53215.5n 1
+ 53215.6n 0 53415.5n 0 53415.6n 1 53615.5n 1 53615.6n 0 53815.5n 0 53815.6n 1 54015.5n 1
+ 54015.6n 0 54215.5n 0 54215.6n 1 54415.5n 1 54415.6n 0 54615.5n 0 54615.6n 1 54815.5n 1
+ 54815.6n 0 55015.5n 0 55015.6n 1 55215.5n 1 55215.6n 0 55415.5n 0 55415.6n 1 55615.5n 1
+ 55615.6n 0 55815.5n 0 55815.6n 1 56015.5n 1 56015.6n 0 56215.5n 0 56215.6n 1 56415.5n 1
+ 56415.6n 0 56615.5n 0 56615.6n 1 56815.5n 1 56815.6n 0 57015.5n 0 57015.6n 1 57215.5n 1
+ 57215.6n 0 57415.5n 0 57415.6n 1 57615.5n 1 57615.6n 0 57815.5n 0 57815.6n 1 58015.5n 1
+ 58015.6n 0 58215.5n 0 58215.6n 1 58415.5n 1 58415.6n 0 58615.5n 0 58615.6n 1 58815.5n 1
+ 58815.6n 0 59015.5n 0 59015.6n 1 59215.5n 1 59215.6n 0 59615.5n 0 59615.6n 1 59815.5n 1
+ 59815.6n 0 60015.5n 0 60015.6n 1 60215.5n 1 60215.6n 0 60415.5n 0 60415.6n 1 60615.5n 1
+ 60615.6n 0 60815.5n 0 60815.6n 1 61015.5n 1 61015.6n 0 61215.5n 0 61215.6n 1 61415.5n 1
+ 61415.6n 0 61615.5n 0 61615.6n 1 61815.5n 1 61815.6n 0 62015.5n 0 62015.6n 1 62215.5n 1
+ 62215.6n 0 62415.5n 0 62415.6n 1 62615.5n 1 62615.6n 0 62815.5n 0 62815.6n 1 63015.5n 1
+ 63015.6n 0 63215.5n 0 63215.6n 1 63415.5n 1 63415.6n 0 63615.5n 0 63615.6n 1 63815.5n 1
+ 63815.6n 0 64015.5n 0 64015.6n 1 64215.5n 1 64215.6n 0 64415.5n 0 64415.6n 1 64615.5n 1
+ 64615.6n 0 64815.5n 0 64815.6n 1 65015.5n 1 65015.6n 0 65215.5n 0 65215.6n 1 65415.5n 1
+ 65415.6n 0 65615.5n 0 65615.6n 1 65815.5n 1 65815.6n 0 66015.5n 0 66015.6n 1 66215.5n 1
+ 66215.6n 0 66415.5n 0 66415.6n 1 66615.5n 1 66615.6n 0 66815.5n 0 66815.6n 1 67015.5n 1
+ 67015.6n 0 67215.5n 0 67215.6n 1 67415.5n 1 67415.6n 0 67615.5n 0 67615.6n 1 67815.5n 1
+ 67815.6n 0 68015.5n 0 68015.6n 1 68215.5n 1 68215.6n 0 68415.5n 0 68415.6n 1 68615.5n 1
+ 68615.6n 0 68815.5n 0 68815.6n 1 69015.5n 1 69015.6n 0 69215.5n 0 69215.6n 1 69415.5n 1
+ 69415.6n 0 69615.5n 0 69615.6n 1 69815.5n 1 69815.6n 0 70015.5n 0 70015.6n 1 70215.5n 1
+ 70215.6n 0
+ )

* Tap selects from kit inverters, one a TAP_N bit
bsel0 sel0 0 v = v(vin) * v(sel0u)
xinv0 sel0 0 0 vin vin tapn0 sky130_fd_sc_hd__inv_1
cw0 tapn0 0 3f
bsel1 sel1 0 v = v(vin) * v(sel1u)
xinv1 sel1 0 0 vin vin tapn1 sky130_fd_sc_hd__inv_1
cw1 tapn1 0 3f
bsel2 sel2 0 v = v(vin) * v(sel2u)
xinv2 sel2 0 0 vin vin tapn2 sky130_fd_sc_hd__inv_1
cw2 tapn2 0 3f
bsel3 sel3 0 v = v(vin) * v(sel3u)
xinv3 sel3 0 0 vin vin tapn3 sky130_fd_sc_hd__inv_1
cw3 tapn3 0 3f
bsel4 sel4 0 v = v(vin) * v(sel4u)
xinv4 sel4 0 0 vin vin tapn4 sky130_fd_sc_hd__inv_1
cw4 tapn4 0 3f
bsel5 sel5 0 v = v(vin) * v(sel5u)
xinv5 sel5 0 0 vin vin tapn5 sky130_fd_sc_hd__inv_1
cw5 tapn5 0 3f
bsel6 sel6 0 v = v(vin) * v(sel6u)
xinv6 sel6 0 0 vin vin tapn6 sky130_fd_sc_hd__inv_1
cw6 tapn6 0 3f
bsel7 sel7 0 v = v(vin) * v(sel7u)
xinv7 sel7 0 0 vin vin tapn7 sky130_fd_sc_hd__inv_1
cw7 tapn7 0 3f

* Divider, multiplexer and one comparator as in the top level
xdiv vdiv 0 tapn7 tapn6 tapn5 tapn4 tapn3 tapn2 tapn1 tapn0 tap range_divider
cwtap tap 0 5f
xrange vin 0 clkv vref tap vlo vhi comparator
xloadhi vhi 0 0 vin vin vhib sky130_fd_sc_hd__inv_1
xloadlo vlo 0 0 vin vin vlob sky130_fd_sc_hd__inv_1

* Settled taps
* One divider a tap, its select held and no comparator on it, gives the
* value that the switched tap settles to at the same VIN.
xref0 vin 0 vin vin vin vin vin vin vin 0 ref0 range_divider
xref1 vin 0 vin vin vin vin vin vin 0 vin ref1 range_divider
xref2 vin 0 vin vin vin vin vin 0 vin vin ref2 range_divider
xref3 vin 0 vin vin vin vin 0 vin vin vin ref3 range_divider
xref4 vin 0 vin vin vin 0 vin vin vin vin ref4 range_divider
xref5 vin 0 vin vin 0 vin vin vin vin vin ref5 range_divider
xref6 vin 0 vin 0 vin vin vin vin vin vin ref6 range_divider
xref7 vin 0 0 vin vin vin vin vin vin vin ref7 range_divider
cref0 ref0 0 5f
cref1 ref1 0 5f
cref2 ref2 0 5f
cref3 ref3 0 5f
cref4 ref4 0 5f
cref5 ref5 0 5f
cref6 ref6 0 5f
cref7 ref7 0 5f

* Hold the step to 0.2 ns, because a coarser one moves the trips by about 1 mV
.options trtol=3
.tran 0.2n 76005n

.control
save v(vin) v(clkv) v(vhi) v(tap) i(vmeter)
save v(ref0) v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7)
save v(sel0u) v(sel1u) v(sel2u) v(sel3u) v(sel4u) v(sel5u) v(sel6u) v(sel7u)
save v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(w8) v(tail)
run

* Check records for the measurement script
let vin = v(vin)
let clkv = v(clkv)
let vhi = v(vhi)
let tap = v(tap)
let tapref = v(sel0u) * v(ref0) + v(sel1u) * v(ref1) + v(sel2u) * v(ref2) + v(sel3u) * v(ref3) + v(sel4u) * v(ref4) + v(sel5u) * v(ref5) + v(sel6u) * v(ref6) + v(sel7u) * v(ref7)
let selected = v(sel1u) + 2 * v(sel2u) + 3 * v(sel3u) + 4 * v(sel4u) + 5 * v(sel5u) + 6 * v(sel6u) + 7 * v(sel7u) + 8 * (1 - v(sel0u) - v(sel1u) - v(sel2u) - v(sel3u) - v(sel4u) - v(sel5u) - v(sel6u) - v(sel7u))
* The segment is the tap whose trip is ramped, -1 in the tail
let segment = 2 * v(w1) + v(w2) + 4 * v(w3) + 3 * v(w4) + 6 * v(w5) + 5 * v(w6) + 8 * v(w7) + 7 * v(w8) - 7 * v(tail) - 1
let design = 1.685 * v(w1) + 1.675 * v(w2) + 1.730 * v(w3) + 1.720 * v(w4) + 1.790 * v(w5) + 1.780 * v(w6) + 1.865 * v(w7) + 1.855 * (v(w8) - v(tail))
let idiv = i(vmeter)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata range_sense.dat vin clkv vhi tap tapref selected segment design idiv
.endc

.end
