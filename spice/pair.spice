* stage pair: shared-OTA core and the two sub-ADCs
* fbp/fbn and cmc are joined to outp/outn and cmfb here; the stability bench breaks them instead
.subckt pair inp inn outp outn tp8 tn8 refp refn vcmi vcmo ibias trim5 trim4 trim3 trim2 trim1 trim0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb ca cb dah dal dbh dbl vdda vddd vss
xcore inp inn outp outn outp outn cmfb cmfb refp refn vcmi vcmo ibias dap dam daz dbp dbm dbz
+ trim5 trim4 trim3 trim2 trim1 trim0 p1 p1b p1e p1eb p2 p2b p2e p2eb amp1 amp1b amp2 amp2b rst rstb
+ vdda vddd vss pair_core

* stage A decides on the pair input at the end of p1, stage B on the OTA output at the end of p2
xsuba inp inn tp8 tn8 tn8 tp8 ca amp2 dap dam daz dah dal vddd vss subadc
xsubb outp outn tp8 tn8 tn8 tp8 cb amp1 dbp dbm dbz dbh dbl vddd vss subadc

* estimated wire loads
cw_cmfb cmfb vss 2f
.ends pair
