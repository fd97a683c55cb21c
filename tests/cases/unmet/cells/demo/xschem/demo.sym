v {xschem version=3.4.5 file_version=1.2}
* stand-in symbol of the synthetic cell demo (the check reads only that it exists)
