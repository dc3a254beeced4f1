# A command that a sizing file must not run

device MP1 w 8u l 2u ng 4
exec touch sizing_command_ran
