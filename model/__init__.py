# Loop model of the synthesiser
