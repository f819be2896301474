# ----------------------------------------------------------------------
#  roles.tcl               Pin roles and storage loops of the cases
# ----------------------------------------------------------------------

set roles {
    lx_latch {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_lvs_fail {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_pin_swap {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_storage_label_wrong {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_keeper_wrong_phase {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_keeper_second_clock {
        pins  {D data GATE clock CLK2 clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_keeperless_unnamed {
        pins  {D data D2 data GATE clock Q output Q2 output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_feedback_cut_drain {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_float {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_tap_missing_n {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_tap_missing_p {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_data_unused {
        pins  {D data GATE clock Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_two_first_unheld {
        pins  {DA data DB data GATE clock QA output QB output}
        loops {
            {nodes {IQB IQNB} clock GATE hold 0}
        }
    }

    lx_two_second_unheld {
        pins  {DA data DB data GATE clock QA output QB output}
        loops {
            {nodes {IQA IQNA} clock GATE hold 0}
        }
    }

    lx_nand_reset_latch {
        pins  {D data GATE clock RESET_B reset Q output}
        loops {
            {nodes {IQ IQN} clock GATE hold 0}
        }
    }

    lx_nor_pass_clock_gate {
        pins  {CLK clock GATE data SCE data GCLK output}
        loops {
            {nodes {LATB LAT} clock CLK hold 1}
        }
    }

    lx_passgate_flop {
        pins  {CLK clock D data Q output}
        loops {
            {nodes {MQ MQN} clock CLK hold 1}
            {nodes {SQ SQN} clock CLK hold 0}
        }
    }
}
