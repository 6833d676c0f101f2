# ABC by its wrapper, then the flow's script
yosys scratchpad -set abc.exe $::env(SEQ_ABC)
source $::env(SEQ_YOSYS_SCRIPT)
