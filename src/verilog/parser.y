/* Verilog grammar for ports, delays and specify blocks */
%require "3.6"
%language "c++"
%skeleton "lalr1.cc"
%define api.namespace {vetrace::verilog::grammar}
%define api.parser.class {Parser}
%define api.value.type variant
%define api.token.constructor
%define api.location.type {vetrace::verilog::SourceSpan}
%define parse.error detailed
%define parse.lac full
%locations
%param {vetrace::verilog::Context& state}

%code requires {
#include <string>
#include <utility>
#include <vector>

#include "verilog/parse_context.h"
}

%code {
#include "verilog/build.h"

vetrace::verilog::grammar::Parser::symbol_type verilog_lex(void* scanner, vetrace::verilog::Context& state);

namespace vetrace::verilog::grammar {

// Refuse a token past maximum_parser_depth, and end a run of unary operators at any other token
static Parser::symbol_type bounded_lex(Context& state, std::size_t depth) {
  Parser::symbol_type token = verilog_lex(state.scanner, state);
  if (depth >= maximum_parser_depth)
    throw ParseError(state.where(state.span), "expressions, brackets or blocks nested past the " +
                                                  std::to_string(maximum_parser_depth) +
                                                  " symbols the parser may hold at once");
  if (!state.unary_token) state.unary_run = 0;
  state.unary_token = false;
  return token;
}

}  // namespace vetrace::verilog::grammar

// Bison's C++ parser grows its stack without limit while brackets, blocks, prefix operators or right-associative
// chains such as a ** b ** c stay open. It calls yylex from inside Parser::parse, where its stack is the member
// yystack_, so this macro hands the stack's size to the lexer. A bison that renames yystack_ fails the build.
#define yylex(state) bounded_lex(state, yystack_.size())

#define AT(span) state.where(span)
}

%token END 0 "end of file"
%token <std::string> IDENTIFIER "identifier" SYSTEM_IDENTIFIER "system task name" NUMBER "number" STRING "string"
%token <std::string> NETTYPE "net type" GATE "gate type" STRENGTH "drive strength" XNOR "~^"
%token MODULE "module" ENDMODULE "endmodule" PRIMITIVE "primitive" ENDPRIMITIVE "endprimitive"
%token INPUT "input" OUTPUT "output" INOUT "inout" REG "reg" SIGNED "signed"
%token PARAMETER "parameter" LOCALPARAM "localparam" ASSIGN "assign"
%token SPECIFY "specify" ENDSPECIFY "endspecify" SPECPARAM "specparam" IF "if" IFNONE "ifnone"
%token POSEDGE "posedge" NEGEDGE "negedge" EDGE "edge" PULSESTYLE "pulse style"
%token BEGIN_ "begin" END_ "end" CASE "case" ENDCASE "endcase" FORK "fork" JOIN "join"
%token FUNCTION "function" ENDFUNCTION "endfunction" TASK "task" ENDTASK "endtask"
%token GENERATE "generate" ENDGENERATE "endgenerate" TABLE "table" ENDTABLE "endtable"
%token TRIPLE_AND "&&&" LOGICAL_AND "&&" LOGICAL_OR "||" CASE_EQUAL "===" CASE_NOT_EQUAL "!=="
%token EQUAL "==" NOT_EQUAL "!=" LESS_EQUAL "<=" GREATER_EQUAL ">="
%token ARITHMETIC_LEFT "<<<" ARITHMETIC_RIGHT ">>>" SHIFT_LEFT "<<" SHIFT_RIGHT ">>" POWER "**"
%token NAND "~&" NOR "~|" PARALLEL "=>" FULL "*>" ARROW "->" PLUS_COLON "+:" MINUS_COLON "-:" PAREN_STAR "(*)"

/* Each list rule moves its left side into the result, so that a long list is not copied once per item */
%type <vetrace::verilog::ExpressionPointer> expression primary
%type <std::vector<vetrace::verilog::ExpressionPointer>> expression_list
%type <vetrace::verilog::DelayValue> mintypmax
%type <std::vector<vetrace::verilog::DelayValue>> mintypmax_list delay_values delay delay_opt
%type <vetrace::verilog::RangeValue> range range_opt
%type <vetrace::verilog::Direction> direction
%type <std::vector<vetrace::verilog::Named>> identifier_list
%type <vetrace::verilog::Named> lvalue first_terminal
%type <std::vector<vetrace::verilog::Named>> lvalues
%type <vetrace::verilog::PathTerm> path_term
%type <std::vector<vetrace::verilog::PathTerm>> path_terms
%type <char> polarity_opt
%type <vetrace::verilog::Edge> path_edge_opt
%type <vetrace::verilog::PathDestination> path_destination
%type <vetrace::verilog::PathHead> path
%type <vetrace::verilog::CheckArgument> check_argument check_event
%type <std::vector<vetrace::verilog::CheckArgument>> check_arguments
%type <std::string> descriptors hierarchical_name

%right '?' ':'
%left LOGICAL_OR
%left LOGICAL_AND
%left '|'
%left '^' XNOR
%left '&'
%left EQUAL NOT_EQUAL CASE_EQUAL CASE_NOT_EQUAL
%left '<' LESS_EQUAL '>' GREATER_EQUAL
%left SHIFT_LEFT SHIFT_RIGHT ARITHMETIC_LEFT ARITHMETIC_RIGHT
%left '+' '-'
%left '*' '/' '%'
%right POWER
%precedence UNARY

%%

source
  : %empty
  | source top_item
  ;

top_item
  : module_declaration
  | PRIMITIVE block_content ENDPRIMITIVE
  ;

module_declaration
  : MODULE IDENTIFIER { begin_module(state, $2, AT(@2)); }
    module_parameters_opt module_ports_opt ';' module_items ENDMODULE { finish_module(state); }
  | MODULE error ENDMODULE { state.module.reset(); }
  ;

module_parameters_opt
  : %empty
  | '#' '(' balanced_opt ')'
  ;

module_ports_opt
  : %empty
  | '(' ')'
  | '(' port_list ')'
  ;

port_list
  : port_item
  | port_list ',' port_item
  ;

port_item
  : IDENTIFIER { header_port(state, $1, AT(@1)); }
  | direction net_type_opt signed_opt range_opt IDENTIFIER { ansi_port(state, $1, $4, Named{$5, AT(@5)}); }
  ;

direction
  : INPUT { $$ = Direction::Input; }
  | OUTPUT { $$ = Direction::Output; }
  | INOUT { $$ = Direction::Inout; }
  ;

net_type_opt
  : %empty
  | NETTYPE
  | REG
  ;

signed_opt
  : %empty
  | SIGNED
  ;

range_opt
  : %empty { $$ = RangeValue{}; }
  | range { $$ = $1; }
  ;

range
  : '[' expression ':' expression ']' { $$ = RangeValue{true, $2, $4}; }
  ;

module_items
  : %empty
  | module_items module_item { state.skipped.clear(); }
  ;

module_item
  : port_declaration
  | net_declaration
  | parameter_declaration
  | continuous_assign
  | gate_instantiation
  | specify_block
  | skipped_item
  ;

port_declaration
  : direction net_type_opt signed_opt range_opt identifier_list ';' { declare_ports(state, $1, $4, $5); }
  ;

identifier_list
  : IDENTIFIER { $$.push_back(Named{$1, AT(@1)}); }
  | identifier_list ',' IDENTIFIER { $$ = std::move($1); $$.push_back(Named{$3, AT(@3)}); }
  ;

net_declaration
  : net_kind signed_opt range_opt delay_opt { state.pending_range = $3; state.pending_delay = $4; } net_items ';'
  ;

net_kind
  : NETTYPE
  | REG
  ;

net_items
  : net_item
  | net_items ',' net_item
  ;

net_item
  : IDENTIFIER unpacked_opt { declare_net(state, Named{$1, AT(@1)}, false); }
  | IDENTIFIER '=' rhs { declare_net(state, Named{$1, AT(@1)}, true); add_net_assignment(state, Named{$1, AT(@1)}, @3); }
  ;

unpacked_opt
  : %empty
  | unpacked_opt '[' balanced_opt ']'
  ;

parameter_declaration
  : parameter_keyword signed_opt range_opt parameter_assignments ';'
  | parameter_keyword signed_opt range_opt IDENTIFIER parameter_assignments ';'
  ;

parameter_keyword
  : PARAMETER
  | LOCALPARAM
  ;

parameter_assignments
  : parameter_assignment
  | parameter_assignments ',' parameter_assignment
  ;

parameter_assignment
  : IDENTIFIER '=' expression { add_parameter(state, Named{$1, AT(@1)}, $3); }
  | IDENTIFIER '=' STRING { add_parameter(state, Named{$1, AT(@1)}, nullptr); }
  ;

continuous_assign
  : ASSIGN strength_opt delay_opt { begin_assign(state); } assignments ';' { add_assign_delay(state, $3, AT(@1)); }
  ;

strength_opt
  : %empty
  | '(' strength_word ',' strength_word ')'
  ;

strength_word
  : STRENGTH
  | NETTYPE
  ;

assignments
  : lvalue '=' rhs { state.assigned.push_back($1); add_assignment(state, @3); }
  | assignments ',' lvalue '=' rhs { state.assigned.push_back($3); add_assignment(state, @5); }
  ;

lvalue
  : hierarchical_name { $$ = Named{$1, AT(@1)}; }
  | hierarchical_name '[' balanced_opt ']' { $$ = Named{$1, AT(@1)}; }
  | '{' lvalues '}' { $$ = $2.front(); for (std::size_t k = 1; k < $2.size(); ++k) state.assigned.push_back($2[k]); }
  ;

hierarchical_name
  : IDENTIFIER { $$ = $1; }
  | hierarchical_name '.' IDENTIFIER { $$ = std::move($1); $$ += "." + $3; }
  ;

lvalues
  : lvalue { $$.push_back($1); }
  | lvalues ',' lvalue { $$ = std::move($1); $$.push_back(std::move($3)); }
  ;

gate_instantiation
  : GATE { state.gate = $1; state.gate_delay.clear(); } gate_rest
  ;

gate_rest
  : '(' strength_word ',' strength_word ')' gate_delay_opt gate_instances ';'
  | '(' strength_word ')' gate_delay_opt gate_instances ';'
  | delay { state.gate_delay = $1; } gate_instances ';'
  | gate_instances ';'
  ;

gate_delay_opt
  : %empty
  | delay { state.gate_delay = $1; }
  ;

gate_instances
  : gate_instance
  | gate_instances ',' gate_instance
  ;

gate_instance
  : IDENTIFIER unpacked_opt '(' first_terminal terminals_tail ')' { add_gate(state, $1, $4, @5, AT(@1)); }
  | '(' first_terminal terminals_tail ')' { add_gate(state, "", $2, @3, AT(@1)); }
  ;

first_terminal
  : IDENTIFIER { $$ = Named{$1, AT(@1)}; }
  | IDENTIFIER '[' balanced_opt ']' { $$ = Named{$1, AT(@1)}; }
  | '{' balanced_opt '}' { $$ = Named{"{...}", AT(@1)}; }
  ;

terminals_tail
  : %empty
  | ',' balanced_opt
  ;

delay_opt
  : %empty { }
  | delay { $$ = $1; }
  ;

delay
  : '#' NUMBER { $$.push_back(single_value(number_expression(state, $2, AT(@2)))); }
  | '#' IDENTIFIER { $$.push_back(single_value(identifier_expression($2, AT(@2)))); }
  | '#' '(' mintypmax_list ')' { $$ = $3; }
  ;

specify_block
  : SPECIFY { state.module->specify_blocks.push_back(AT(@1)); } specify_items ENDSPECIFY
  ;

specify_items
  : %empty
  | specify_items specify_item
  ;

specify_item
  : SPECPARAM range_opt specparam_assignments ';'
  | path_declaration
  | SYSTEM_IDENTIFIER '(' check_arguments ')' ';' { add_check(state, $1, $3, AT(@1)); }
  | PULSESTYLE path_terms ';'
  ;

specparam_assignments
  : specparam_assignment
  | specparam_assignments ',' specparam_assignment
  ;

specparam_assignment
  : IDENTIFIER '=' delay_values { add_specparam(state, Named{$1, AT(@1)}, $3); }
  | IDENTIFIER '=' STRING { add_specparam(state, Named{$1, AT(@1)}, {}); }
  ;

path_declaration
  : path '=' delay_values ';' { add_path(state, PathKind::Simple, nullptr, $1, $3, AT(@1)); }
  | IF '(' expression ')' path '=' delay_values ';' { add_path(state, PathKind::Conditional, $3, $5, $7, AT(@1)); }
  | IFNONE path '=' delay_values ';' { add_path(state, PathKind::Ifnone, nullptr, $2, $4, AT(@1)); }
  ;

path
  : '(' path_edge_opt path_terms polarity_opt PARALLEL path_destination ')' {
      $$ = PathHead{$2, $3, $4, Connection::Parallel, $6};
    }
  | '(' path_edge_opt path_terms polarity_opt FULL path_destination ')' {
      $$ = PathHead{$2, $3, $4, Connection::Full, $6};
    }
  ;

path_edge_opt
  : %empty { $$ = Edge::None; }
  | POSEDGE { $$ = Edge::Posedge; }
  | NEGEDGE { $$ = Edge::Negedge; }
  | EDGE { $$ = Edge::Edge; }
  ;

path_terms
  : path_term { $$.push_back($1); }
  | path_terms ',' path_term { $$ = std::move($1); $$.push_back(std::move($3)); }
  ;

path_term
  : IDENTIFIER { $$ = path_term(state, $1, nullptr, nullptr, AT(@1)); }
  | IDENTIFIER '[' expression ']' { $$ = path_term(state, $1, $3, $3, AT(@1)); }
  | IDENTIFIER '[' expression ':' expression ']' { $$ = path_term(state, $1, $3, $5, AT(@1)); }
  ;

polarity_opt
  : %empty { $$ = 0; }
  | '+' { $$ = '+'; }
  | '-' { $$ = '-'; }
  ;

path_destination
  : path_terms { $$ = PathDestination{$1, 0, nullptr}; }
  | '(' path_terms polarity_opt ':' expression ')' { $$ = PathDestination{$2, $3, $5}; }
  | '(' path_terms PLUS_COLON expression ')' { $$ = PathDestination{$2, '+', $4}; }
  | '(' path_terms MINUS_COLON expression ')' { $$ = PathDestination{$2, '-', $4}; }
  ;

delay_values
  : mintypmax { $$.push_back($1); }
  | '(' mintypmax ',' mintypmax_list ')' { $$.push_back($2); $$.insert($$.end(), $4.begin(), $4.end()); }
  | '(' expression ':' expression ':' expression ')' { $$.push_back(triple_value($2, $4, $6)); }
  ;

mintypmax
  : expression { $$ = single_value($1); }
  | expression ':' expression ':' expression { $$ = triple_value($1, $3, $5); }
  ;

mintypmax_list
  : mintypmax { $$.push_back($1); }
  | mintypmax_list ',' mintypmax { $$ = std::move($1); $$.push_back(std::move($3)); }
  ;

check_arguments
  : check_argument { $$.push_back($1); }
  | check_arguments ',' check_argument { $$ = std::move($1); $$.push_back(std::move($3)); }
  ;

check_argument
  : %empty { $$ = CheckArgument{}; $$.location = AT(@$); }
  | check_event { $$ = $1; }
  | check_event TRIPLE_AND expression { $$ = $1; $$.condition = $3; }
  | expression ':' expression ':' expression { $$ = value_argument(triple_value($1, $3, $5), AT(@1)); }
  | '(' expression ':' expression ':' expression ')' { $$ = value_argument(triple_value($2, $4, $6), AT(@1)); }
  ;

check_event
  : expression { $$ = event_argument(Edge::None, "", $1, AT(@1)); }
  | POSEDGE expression { $$ = event_argument(Edge::Posedge, "", $2, AT(@1)); }
  | NEGEDGE expression { $$ = event_argument(Edge::Negedge, "", $2, AT(@1)); }
  | EDGE '[' descriptors ']' expression { $$ = event_argument(Edge::Edge, $3, $5, AT(@1)); }
  ;

descriptors
  : %empty { }
  | descriptors NUMBER { $$ = std::move($1); $$ += $2; }
  | descriptors IDENTIFIER { $$ = std::move($1); $$ += $2; }
  | descriptors ',' { $$ = std::move($1); $$ += ", "; }
  ;

expression
  : primary { $$ = $1; }
  | '!' expression %prec UNARY { $$ = unary_expression("!", $2, AT(@1)); }
  | '~' expression %prec UNARY { $$ = unary_expression("~", $2, AT(@1)); }
  | '&' expression %prec UNARY { $$ = unary_expression("&", $2, AT(@1)); }
  | '|' expression %prec UNARY { $$ = unary_expression("|", $2, AT(@1)); }
  | '^' expression %prec UNARY { $$ = unary_expression("^", $2, AT(@1)); }
  | NAND expression %prec UNARY { $$ = unary_expression("~&", $2, AT(@1)); }
  | NOR expression %prec UNARY { $$ = unary_expression("~|", $2, AT(@1)); }
  | XNOR expression %prec UNARY { $$ = unary_expression($1, $2, AT(@1)); }
  | '-' expression %prec UNARY { $$ = unary_expression("-", $2, AT(@1)); }
  | '+' expression %prec UNARY { $$ = unary_expression("+", $2, AT(@1)); }
  | expression LOGICAL_OR expression { $$ = binary_expression("||", $1, $3, AT(@2)); }
  | expression LOGICAL_AND expression { $$ = binary_expression("&&", $1, $3, AT(@2)); }
  | expression '|' expression { $$ = binary_expression("|", $1, $3, AT(@2)); }
  | expression '^' expression { $$ = binary_expression("^", $1, $3, AT(@2)); }
  | expression XNOR expression { $$ = binary_expression($2, $1, $3, AT(@2)); }
  | expression '&' expression { $$ = binary_expression("&", $1, $3, AT(@2)); }
  | expression EQUAL expression { $$ = binary_expression("==", $1, $3, AT(@2)); }
  | expression NOT_EQUAL expression { $$ = binary_expression("!=", $1, $3, AT(@2)); }
  | expression CASE_EQUAL expression { $$ = binary_expression("===", $1, $3, AT(@2)); }
  | expression CASE_NOT_EQUAL expression { $$ = binary_expression("!==", $1, $3, AT(@2)); }
  | expression '<' expression { $$ = binary_expression("<", $1, $3, AT(@2)); }
  | expression LESS_EQUAL expression { $$ = binary_expression("<=", $1, $3, AT(@2)); }
  | expression '>' expression { $$ = binary_expression(">", $1, $3, AT(@2)); }
  | expression GREATER_EQUAL expression { $$ = binary_expression(">=", $1, $3, AT(@2)); }
  | expression SHIFT_LEFT expression { $$ = binary_expression("<<", $1, $3, AT(@2)); }
  | expression SHIFT_RIGHT expression { $$ = binary_expression(">>", $1, $3, AT(@2)); }
  | expression ARITHMETIC_LEFT expression { $$ = binary_expression("<<<", $1, $3, AT(@2)); }
  | expression ARITHMETIC_RIGHT expression { $$ = binary_expression(">>>", $1, $3, AT(@2)); }
  | expression '+' expression { $$ = binary_expression("+", $1, $3, AT(@2)); }
  | expression '-' expression { $$ = binary_expression("-", $1, $3, AT(@2)); }
  | expression '*' expression { $$ = binary_expression("*", $1, $3, AT(@2)); }
  | expression '/' expression { $$ = binary_expression("/", $1, $3, AT(@2)); }
  | expression '%' expression { $$ = binary_expression("%", $1, $3, AT(@2)); }
  | expression POWER expression { $$ = binary_expression("**", $1, $3, AT(@2)); }
  | expression '?' expression ':' expression { $$ = ternary_expression($1, $3, $5, AT(@2)); }
  ;

primary
  : NUMBER { $$ = number_expression(state, $1, AT(@1)); }
  | IDENTIFIER { $$ = identifier_expression($1, AT(@1)); }
  | IDENTIFIER '[' expression ']' { $$ = select_expression(state, $1, $3, $3, AT(@1)); }
  | IDENTIFIER '[' expression ':' expression ']' { $$ = select_expression(state, $1, $3, $5, AT(@1)); }
  | IDENTIFIER '[' expression PLUS_COLON expression ']' { $$ = indexed_select(state, $1, $3, $5, true, AT(@1)); }
  | IDENTIFIER '[' expression MINUS_COLON expression ']' { $$ = indexed_select(state, $1, $3, $5, false, AT(@1)); }
  | '(' expression ')' { $$ = $2; }
  | '{' expression_list '}' { $$ = concatenation_expression($2, AT(@1)); }
  | '{' expression '{' expression_list '}' '}' { $$ = replication_expression($2, $4, AT(@1)); }
  ;

expression_list
  : expression { $$.push_back($1); }
  | expression_list ',' expression { $$ = std::move($1); $$.push_back(std::move($3)); }
  ;

skipped_item
  : head_token skip_tokens_opt ';'
  | head_token skip_tokens_opt block
  | block
  ;

skip_tokens_opt
  : %empty
  | skip_tokens_opt skip_token
  | skip_tokens_opt ','
  ;

skip_token
  : plain_token
  | NETTYPE | REG | INPUT | OUTPUT | INOUT | PARAMETER | LOCALPARAM | ASSIGN | GATE
  | '(' balanced_opt ')'
  | '[' balanced_opt ']'
  | '{' balanced_opt '}'
  ;

rhs
  : rhs_token
  | rhs rhs_token
  ;

rhs_token
  : skip_token
  ;

balanced_opt
  : %empty
  | balanced_opt balanced_token
  ;

balanced_token
  : skip_token
  | ',' { state.skipped.push_back({"", @1}); }
  | ';'
  ;

block
  : BEGIN_ block_content END_
  | CASE block_content ENDCASE
  | FORK block_content JOIN
  | FUNCTION block_content ENDFUNCTION
  | TASK block_content ENDTASK
  | GENERATE block_content ENDGENERATE
  | TABLE block_content ENDTABLE
  ;

block_content
  : %empty
  | block_content block_item
  ;

block_item
  : balanced_token
  | block
  ;

head_token
  : IDENTIFIER { state.skipped.push_back({$1, @1}); }
  | SYSTEM_IDENTIFIER | NUMBER | STRING | STRENGTH | SIGNED | SPECPARAM | IF | IFNONE
  | POSEDGE | NEGEDGE | EDGE | PULSESTYLE | '#' | '@' | '.' | '\''
  ;

plain_token
  : head_token
  | XNOR | TRIPLE_AND | LOGICAL_AND | LOGICAL_OR | CASE_EQUAL | CASE_NOT_EQUAL | EQUAL | NOT_EQUAL
  | LESS_EQUAL | GREATER_EQUAL | ARITHMETIC_LEFT | ARITHMETIC_RIGHT | SHIFT_LEFT | SHIFT_RIGHT | POWER
  | NAND | NOR | PARALLEL | FULL | ARROW | PLUS_COLON | MINUS_COLON | PAREN_STAR
  | '?' | ':' | '=' | '+' | '-' | '*' | '/' | '%' | '!' | '~' | '&' | '|' | '^' | '<' | '>'
  ;

%%

void vetrace::verilog::grammar::Parser::error(const location_type& location, const std::string& message) {
  state.error(state.where(location), message);
}
