gds read tutis_analog.gds
load tutis_analog
select top cell
port makeall
lef write ../lef/tutis_analog.lef -hide
quit -noprompt
